* smivref power-up testbench: battery ramp, logic rail, reset and START set by parameters
.param tclk=30.517578u
.param vdig_on=1 rst_on=1 tramp=100u tstart=4m tclkon=3.8m start_on_ready=0 clocks=200

vbat vbat 0 pwl(0 0 {tramp} {vdd})
vdig vdig 0 {vdig*vdig_on}

* host: the clock runs from tclkon, or from 50 us when START follows READY, until DONE;
* counted trains leave no breakpoints once they are over, and a train that the case does not use,
* or one without a logic rail, starts after the run, because its edges would still be breakpoints
vclkraw clkraw 0 pulse(0 {vdig*vdig_on} {max(start_on_ready, 1-vdig_on) > 0.5 ? 1 : tclkon} 20n 20n {tclk/2-20n} {tclk} {clocks})
vclkfree clkfree 0 pulse(0 {vdig*vdig_on} {min(start_on_ready, vdig_on) > 0.5 ? 50u : 1} 20n 20n {tclk/2-20n} {tclk} {clocks})
bclk clkgate 0 v = v(done) > {vdig/2} ? 0 : ({start_on_ready} > 0.5 ? v(clkfree) : v(clkraw))
rclk clkgate clk 1k
cclk clk 0 20f
* a reset pulse once the logic rail is up, so that the registers see an edge
vrst rst_raw 0 pwl(0 {vdig*vdig_on} 2u {vdig*vdig_on} 2.02u 0 10u 0 10.02u {vdig*vdig_on*rst_on})
rrst rst_raw rst_n 1k
crst rst_n 0 20f
vstart start_fixed 0 pwl(0 0 {tstart} 0 {tstart+20n} {vdig*vdig_on})
bstart start_raw 0 v = {start_on_ready} > 0.5 ? v(ready) : v(start_fixed)
rstart start_raw start 1k
cstart start 0 20f

xchip vbat 0 vdig vref clk rst_n start ready done trim0 trim1 trim2 trim3 trim4 trim5 smivref_chip

xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload vref 0 2p
