* smivref start-up testbench: battery ramp from 0 V, START before READY, CLK from the ramp until DONE
.param tclk=30.517578u tramp=100u tclkon=20u tstart=30u clocks=200

vbat vbat 0 pwl(0 0 {tramp} {vdd})
vdig vdig 0 {vdig}

* host: the clock runs from the end of the reset until DONE, so calibration begins on the first clock
* that sees READY; a counted train leaves no breakpoints once it is over, and 200 clocks reach 6.1 ms,
* past DONE of a part whose READY comes at the 5 ms that the specification allows
vclkraw clkraw 0 pulse(0 {vdig} {tclkon} 20n 20n {tclk/2-20n} {tclk} {clocks})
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
