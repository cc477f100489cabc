* smivref supply condition of READY: VBAT ramped slowly down below the trip and back, every control line low
.include "$ROOT/spice/smivref_ota.spice"
.include "$ROOT/spice/smivref_analog.spice"

* battery: ramped from 0 V in 100 us and held until READY, 2.6 V from 5.5 ms, down to 2.0 V at
* 0.06 V/ms, held, and up again at the same rate
vbat vbat 0 pwl(0 0 100u {vdd} 5.2m {vdd} 5.5m 2.6 6m 2.6 16m 2.0 16.5m 2.0 26.5m 2.6 32m 2.6)
vdig vdig 0 {vdig}

xanalog vbat 0 vdig vref 0 0 0 0 0 0 0 0 0 0 ready dec rdy smivref_analog

* gear: with the trapezoidal rule at a 10 us limit, the start from all-zero at slow transistors,
* 4.2 V and 0 C left the solution at VREF of -500 V after 0.3 ms; gear at 10 us and trap at 2 us
* both follow the core's start to 1.25 V at 1.5 ms
* trtol=1: with the default of 7, gear stepped 1.3 us across the 2 ns fall of DEAD at the core's
* start (slow_cold sample 6) and landed at VREF -9 V, then held VREF 0.95 V above VBAT; with 1 the
* step shrinks at that edge and VREF and E8 pass it without a kink
.options method=gear trtol=1

* next stage: a mos gate and 2 pF
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload vref 0 2p

.control
save v(vbat) v(vref) v(xanalog.ready) v(xanalog.xstartup.supply)
tran 5u 32m 0 10u uic

* trips read on READY itself, which follows the supply condition without delay
* 1 uV keeps the ratio defined at the start of the ramp
let ready_share = v(xanalog.ready) / (v(vbat) + 1u)
meas tran t_fall when ready_share=0.5 fall=1 td=5.2m
meas tran t_rise when ready_share=0.5 rise=1 td=16m
meas tran trip_fall_v find v(vbat) at=$&t_fall
meas tran trip_rise_v find v(vbat) at=$&t_rise

* READY must be high before the dip and low at its bottom
meas tran ready_before find ready_share at=6m
meas tran ready_bottom max ready_share from=16m to=16.5m
* and VREF must stay between the rails: a solution outside them is the solver's, not the part's
let vref_over = vecmax(v(vref) - v(vbat))
let vref_under = vecmin(v(vref))
echo "vref_over = $&vref_over"
echo "vref_under = $&vref_under"
let ready_ok = (ready_before gt 0.9) * (ready_bottom lt 0.1) * (vref_over lt 0.3) * (vref_under gt -0.3)
if ready_ok = 0
  let trip_fall_v = 0
  let trip_rise_v = 0
end
echo "ready_ok = $&ready_ok"
echo "trip_fall_v = $&trip_fall_v"
echo "trip_rise_v = $&trip_rise_v"
.endc
.end
