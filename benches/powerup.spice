* smivref power-up cases: no logic rail, reset held, a slow battery ramp, START on READY
.include "$ROOT/spice/smivref_ota.spice"
.include "$ROOT/spice/smivref_analog.spice"
.include "$ROOT/benches/smivref_chip.spice"

.param tclk=30.517578u
.param vdig_on=1 rst_on=1 tramp=100u tstart=4m start_on_ready=0

vbat vbat 0 pwl(0 0 {tramp} {vdd})
vdig vdig 0 {vdig*vdig_on}

* host: the clock runs from 3.8 ms, or from READY when START follows it, until DONE
vclkraw clkraw 0 pulse(0 {vdig*vdig_on} 3.8m 20n 20n {tclk/2-20n} {tclk})
vclkfree clkfree 0 pulse(0 {vdig*vdig_on} 50u 20n 20n {tclk/2-20n} {tclk})
bclk clkgate 0 v = v(done) > {vdig/2} ? 0 : ({start_on_ready} > 0.5 ? v(clkfree) : v(clkraw))
rclk clkgate clk 1k
cclk clk 0 20f
vrst rst_raw 0 pwl(0 0 10u 0 10.02u {vdig*vdig_on*rst_on})
rrst rst_raw rst_n 1k
crst rst_n 0 20f
vstart start_fixed 0 pwl(0 0 {tstart} 0 {tstart+20n} {vdig*vdig_on})
bstart start_raw 0 v = {start_on_ready} > 0.5 ? v(ready) : v(start_fixed)
rstart start_raw start 1k
cstart start 0 20f

xchip vbat 0 vdig vref clk rst_n start ready done trim0 trim1 trim2 trim3 trim4 trim5 smivref_chip

xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload vref 0 2p

.control
save v(vref) v(done) v(ready)

* reference: battery ramped over 20 ms, START at 4 ms before READY is up
alterparam tramp=20m
reset
tran 5u 28m uic
meas tran t_done_slow when v(done)={vdig/2} rise=1
meas tran vref_trimmed find v(vref) at=28m

* START raised on READY's rising edge
alterparam tramp=100u
alterparam start_on_ready=1
reset
tran 5u 8m uic
meas tran t_done_ready when v(done)={vdig/2} rise=1
meas tran vref_ready find v(vref) at=8m

* reset held low
alterparam start_on_ready=0
alterparam rst_on=0
reset
tran 5u 8m uic
meas tran vref_reset find v(vref) at=8m

* no logic rail
alterparam rst_on=1
alterparam vdig_on=0
reset
tran 5u 8m uic
meas tran vref_novdig find v(vref) at=8m

let slow_ramp_done_ms = 1e3 * t_done_slow
let start_on_ready_pct = 100 * (vref_ready - vref_trimmed) / vref_trimmed
let reset_held_pct = 100 * (vref_reset - vref_trimmed) / vref_trimmed
let no_vdig_pct = 100 * (vref_novdig - vref_trimmed) / vref_trimmed
echo "vref_trimmed = $&vref_trimmed"
echo "slow_ramp_done_ms = $&slow_ramp_done_ms"
echo "start_on_ready_pct = $&start_on_ready_pct"
echo "reset_held_pct = $&reset_held_pct"
echo "no_vdig_pct = $&no_vdig_pct"
.endc
.end
