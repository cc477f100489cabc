* smivref supply condition of READY: VBAT ramped slowly down below the trip and back, every control line low
.include "$ROOT/spice/smivref_ota.spice"
.include "$ROOT/spice/smivref_analog.spice"

* battery: 2.6 V from 0.5 ms, down to 2.0 V at 0.06 V/ms, held, and up again at the same rate
vbat vbat 0 pwl(0 {vdd} 0.2m {vdd} 0.5m 2.6 1m 2.6 11m 2.0 11.5m 2.0 21.5m 2.6 27m 2.6)
vdig vdig 0 {vdig}

xanalog vbat 0 vdig vref 0 0 0 0 0 0 0 0 0 0 ready dec rdy smivref_analog

* next stage: a mos gate and 2 pF
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload vref 0 2p

* operating point hint of the benches, with the supply condition met
.options itl1=400
.nodeset v(xanalog.vg)={vdd-1.22} v(xanalog.out)={vdd-1.22} v(xanalog.xota.xload.pm)={vdd-1.4}
+ v(xanalog.a)=0.62 v(xanalog.b)=0.62 v(xanalog.e8)=0.57 v(xanalog.top2)=1.22 v(xanalog.tail)=1.35
+ v(xanalog.xota.cs)=1.33 v(xanalog.xota.dp)=1.0 v(xanalog.xota.dn)=1.0 v(vref)=1.22
+ v(xanalog.sns)={vdd} v(xanalog.xstartup.low)=0 v(xanalog.xstartup.dead)=0 v(xanalog.xstartup.live)={vdd}
+ v(xanalog.xstartup.gi)=0
+ v(xanalog.xstartup.supply)={vdd} v(xanalog.xstartup.under)=0

.control
save v(vbat) v(vref) v(xanalog.ready) v(xanalog.xstartup.supply)
tran 5u 27m 0 10u

* trips read on READY itself, which follows the supply condition without delay
let ready_share = v(xanalog.ready) / v(vbat)
meas tran t_fall when ready_share=0.5 fall=1
meas tran t_rise when ready_share=0.5 rise=1 td=11m
meas tran trip_fall_v find v(vbat) at=$&t_fall
meas tran trip_rise_v find v(vbat) at=$&t_rise

* READY must be high before the dip and low at its bottom
meas tran ready_before find ready_share at=1m
meas tran ready_bottom max ready_share from=11m to=11.5m
let ready_ok = (ready_before gt 0.9) * (ready_bottom lt 0.1)
if ready_ok = 0
  let trip_fall_v = 0
  let trip_rise_v = 0
end
echo "ready_ok = $&ready_ok"
echo "trip_fall_v = $&trip_fall_v"
echo "trip_rise_v = $&trip_rise_v"
.endc
.end
