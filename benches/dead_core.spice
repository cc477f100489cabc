* smivref analog top let go from the dead state of the core, every control line low
.include "$ROOT/spice/smivref_ota.spice"
.include "$ROOT/spice/smivref_analog.spice"

vbat vbat 0 {vdd}
vdig vdig 0 {vdig}

xanalog vbat 0 vdig vref 0 0 0 0 0 0 0 0 0 0 ready dec rdy smivref_analog

* next stage: a mos gate and 2 pF
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload vref 0 2p

* dead state held through the operating point and let go at 20 us: VG 0.98 V below VBAT and
* SNS at VBAT, as the calibrate bench found them at slow_cold
vdead dead 0 {vdd-0.98}
vhold holding 0 pwl(0 1 20u 1 21u 0)
sgate dead xanalog.vg holding 0 hold
ssense vbat xanalog.sns holding 0 hold
.model hold sw(vt=0.5 vh=0.01 ron=1k roff=1e15)
.nodeset v(xanalog.a)=0.54 v(xanalog.b)=0.49 v(xanalog.e8)=0.49 v(vref)=0.55
.options itl1=400

.control
save v(vref)
tran 2u 4m 0 10u
meas tran vref_held find v(vref) at=18u
meas tran vref_let_go find v(vref) at=4m

* the hold must have put the core in its dead state
let vref_end = vref_let_go
let held = vref_held lt 0.8
if held = 0
  let vref_end = 0
end
echo "held = $&held"
echo "vref_end = $&vref_end"
.endc
.end
