* smivref start-up with the core cells and a behavioural amplifier, VBAT ramped from 0 V in 100 us
.options method=gear reltol=1e-4
vbat vbat 0 pwl(0 0 100u {vdd})

* core from its cells, amplifier behavioural: this stand-in is used only by this block
* bench, and its output current is limited by the tail copy so that the zero-current
* state of the OTA is kept
xm vbat vg vref top2 tl rpl sns smivref_mirror
vrpl rpl 0 dc 0
xr vref a top2 b e8 0 smivref_res
xq a e8 0 smivref_pnp
vtail tl 0 dc 0
bamp vbat vg i='i(vtail)*tanh(100*(v(b)-v(a)))'
rout vg vbat 1g
camp vg vbat 25p
dcl1 vg vbat dclamp
dcl2 0 vg dclamp
.model dclamp d is=1e-15 n=1

* start-up under test, its supply and VG pin metered
vsu vbat vbsu 0
vinj vg vgsu 0
x1 vbsu 0 vgsu sns ready smivref_startup

.control
tran 1u 12m 0 5u
meas tran vfin find v(vref) at=12m
meas tran tset when v(vref)=vfin*0.99 rise=1
meas tran tsns when v(sns)=1.0 rise=1
meas tran trdy when v(ready)=1.0 rise=1
meas tran isu avg i(vsu) from=11m to=12m
meas tran iinj avg i(vinj) from=11m to=12m
meas tran iinjpk max i(vinj)
let settle_ms = tset*1e3
let ready_ms = trdy*1e3
let ready_delay_ms = (trdy-tsns)*1e3
let startup_idle_na = isu*1e9
let inject_idle_na = iinj*1e9
let inject_peak_na = iinjpk*1e9
echo "vref = $&vfin"
echo "settle_ms = $&settle_ms"
echo "ready_ms = $&ready_ms"
echo "ready_delay_ms = $&ready_delay_ms"
echo "startup_idle_na = $&startup_idle_na"
echo "inject_idle_na = $&inject_idle_na"
echo "inject_peak_na = $&inject_peak_na"
.endc
.end
