* smivref start-up and READY of the analog top from a 100 us battery ramp, at two step limits
.include "$ROOT/spice/smivref_ota.spice"
.include "$ROOT/spice/smivref_analog.spice"

vbat vbat 0 pwl(0 0 100u {vdd})
vdig vdig 0 {vdig}

* logic lines low, as before the first calibration
xanalog vbat 0 vdig vref 0 0 0 0 0 0 0 0 0 0 ready dec rdy smivref_analog

xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload vref 0 2p

.control
save v(vbat) v(vdig) v(vref) v(xanalog.ready) @m.xanalog.xota.xdac.xmpr1.msky130_fd_pr__pfet_g5v0d10v5[id]

* long steps, then short ones; vectors stay with their own plot, so values pass as variables
tran 2u 6m 0 20u uic
let vready = 0.5 * mean(v(vdig))
meas tran t_battery when v(vbat)=2.4 rise=1
meas tran t_ready when v(xanalog.ready)=$&vready rise=1
meas tran vref_ready find v(vref) at=$&t_ready
meas tran vref_end find v(vref) at=6m
meas tran vref_peak max v(vref) from=$&t_battery to=6m
meas tran idac_ready find @m.xanalog.xota.xdac.xmpr1.msky130_fd_pr__pfet_g5v0d10v5[id] at=$&t_ready
meas tran idac_end find @m.xanalog.xota.xdac.xmpr1.msky130_fd_pr__pfet_g5v0d10v5[id] at=6m
let ready_ms = 1e3 * (t_ready - t_battery)
let settled_pct = 100 * abs(vref_ready / vref_end - 1)
set ready_long = $&ready_ms
set settled_long = $&settled_pct
set vref_end_long = $&vref_end
let dac_pct = 100 * abs(idac_ready / idac_end - 1)
set dac_long = $&dac_pct
set idac_end_long = $&idac_end
set peak_long = $&vref_peak

* the short steps only until 1 ms after READY of the long ones, against the same VREF at 6 ms;
* a READY later than that fails the measure and voids the run
let tshort = t_ready + 1m
if tshort gt 6m
  let tshort = 6m
end
set tshort = $&tshort
tran 0.2u $tshort 0 1u uic
let vready = 0.5 * mean(v(vdig))
meas tran t_battery when v(vbat)=2.4 rise=1
meas tran t_ready when v(xanalog.ready)=$&vready rise=1
meas tran vref_ready find v(vref) at=$&t_ready
meas tran idac_ready find @m.xanalog.xota.xdac.xmpr1.msky130_fd_pr__pfet_g5v0d10v5[id] at=$&t_ready
meas tran vref_peak max v(vref) from=$&t_battery to=$tshort
let ready_short = 1e3 * (t_ready - t_battery)
let settled_short = 100 * abs(vref_ready / $vref_end_long - 1)
let dac_short = 100 * abs(idac_ready / $idac_end_long - 1)

let ready_ms = max($ready_long, ready_short)
let ready_step_ms = abs($ready_long - ready_short)
let vref_ready_pct = max($settled_long, settled_short)
echo "ready_ms = $&ready_ms"
echo "ready_step_ms = $&ready_step_ms"
let dac_ready_pct = max($dac_long, dac_short)
echo "vref_ready_pct = $&vref_ready_pct"
echo "dac_ready_pct = $&dac_ready_pct"
let vref_peak_v = max($peak_long, vref_peak)
echo "vref_peak_v = $&vref_peak_v"
.endc
.end
