* smivref trim dac reference from a 100 us battery ramp, every control line low
.include "$ROOT/spice/smivref_ota.spice"
.include "$ROOT/spice/smivref_analog.spice"

vbat vbat 0 pwl(0 0 100u {vdd})
vdig vdig 0 {vdig}
xanalog vbat 0 vdig vref 0 0 0 0 0 0 0 0 0 0 ready dec rdy smivref_analog
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload vref 0 2p

.control
save v(vbat) v(vref) v(xanalog.xota.xdac.vu) @m.xanalog.xota.xdac.xmu0_1.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 2u 20m 0 20u uic
let unit = @m.xanalog.xota.xdac.xmu0_1.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran unit_final find unit at=20m
meas tran vref_final find v(vref) at=20m
meas tran t_supply when v(vbat)=2.4 rise=1

* last time the unit current is outside 1% of its final value, and VREF outside 1%
let unit_out = abs(unit - unit_final) gt 0.01 * abs(unit_final)
let vref_out = abs(v(vref) - vref_final) gt 0.01 * vref_final
let dac_settle_ms = 1e3 * (vecmax(time * unit_out) - t_supply)
let core_settle_ms = 1e3 * (vecmax(time * vref_out) - t_supply)
let unit_pa = 1e12 * abs(unit_final)
echo "unit_pa = $&unit_pa"
echo "core_settle_ms = $&core_settle_ms"
echo "dac_settle_ms = $&dac_settle_ms"
.endc
.end
