* smivref calibration testbench: the part at the corner's supply, START at 60 us, CLK stopped after 13 clocks
.param tclk=30.517578u tstart=60u clocks=13

vbat vbat 0 {vdd}
vdig vdig 0 {vdig}

* host drive: 1 kohm source, 20 ns edges, stopped once calibration is over
* a counted pulse train leaves no breakpoints after the last clock, so the settling takes long steps
vclkraw clkraw 0 pulse(0 {vdig} 20u 20n 20n {tclk/2-20n} {tclk} {clocks})
rclk clkraw clk 1k
cclk clk 0 20f
* a reset pulse after the operating point, so that the registers see an edge
vrst rst_raw 0 pwl(0 {vdig} 2u {vdig} 2.02u 0 10u 0 10.02u {vdig})
rrst rst_raw rst_n 1k
crst rst_n 0 20f
vstart start_raw 0 pwl(0 0 {tstart} 0 {tstart+20n} {vdig})
rstart start_raw start 1k
cstart start 0 20f

xchip vbat 0 vdig vref clk rst_n start ready done trim0 trim1 trim2 trim3 trim4 trim5 smivref_chip

* next stage: a mos gate and 2 pF
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload vref 0 2p
