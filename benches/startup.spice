* smivref start-up from a 100 us battery ramp, calibration at 4 ms
.include "$ROOT/spice/smivref_ota.spice"
.include "$ROOT/spice/smivref_analog.spice"
.include "$ROOT/benches/smivref_chip.spice"

.param tclk=30.517578u tramp=100u tclkon=3.8m tstart=4m tend=24m

vbat vbat 0 pwl(0 0 {tramp} {vdd})
vdig vdig 0 {vdig}

* host: the clock runs from 3.8 ms until DONE
vclkraw clkraw 0 pulse(0 {vdig} {tclkon} 20n 20n {tclk/2-20n} {tclk})
bclk clkgate 0 v = v(done) < {vdig/2} ? v(clkraw) : 0
rclk clkgate clk 1k
cclk clk 0 20f
* a reset pulse once the logic rail is up, so that the registers see an edge
vrst rst_raw 0 pwl(0 {vdig} 2u {vdig} 2.02u 0 10u 0 10.02u {vdig})
rrst rst_raw rst_n 1k
crst rst_n 0 20f
vstart start_raw 0 pwl(0 0 {tstart} 0 {tstart+20n} {vdig})
rstart start_raw start 1k
cstart start 0 20f

xchip vbat 0 vdig vref clk rst_n start ready done trim0 trim1 trim2 trim3 trim4 trim5 smivref_chip

xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload vref 0 2p

.control
save v(vdig) v(vbat) v(vref) v(ready) v(done)
tran 2u 24m 0 20u uic
let vhalf = 0.5 * mean(v(vdig))
meas tran vref_final find v(vref) at=24m
meas tran t_ready when v(ready)=$&vhalf rise=1
meas tran t_done when v(done)=$&vhalf rise=1

* last time outside 1% of the final value
let outside = abs(v(vref) - vref_final) > 0.01 * vref_final
let settle_ms = 1e3 * vecmax(time * outside)
let ready_ms = 1e3 * t_ready
let done_ms = 1e3 * t_done
wrdata startup.txt v(vbat) v(vref) v(ready) v(done)
echo "vref_final = $&vref_final"
echo "ready_ms = $&ready_ms"
echo "done_ms = $&done_ms"
echo "settle_ms = $&settle_ms"
.endc
.end
