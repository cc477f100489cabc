* smivref calibration from the operating point, one mismatch sample and the mismatch-free part
.include "$ROOT/spice/smivref_ota.spice"
.include "$ROOT/spice/smivref_analog.spice"
.include "$ROOT/benches/smivref_chip.spice"

.param tclk=30.517578u tstart=60u tstop=420u tend=3.0m

vbat vbat 0 {vdd}
vdig vdig 0 {vdig}

* host drive: 1 kohm source, 20 ns edges, stopped once calibration is over
vclkraw clkraw 0 pulse(0 {vdig} 20u 20n 20n {tclk/2-20n} {tclk})
bclk clkgate 0 v = time < {tstop} ? v(clkraw) : 0
rclk clkgate clk 1k
cclk clk 0 20f
vrst rst_raw 0 pwl(0 0 10u 0 10.02u {vdig})
rrst rst_raw rst_n 1k
crst rst_n 0 20f
vstart start_raw 0 pwl(0 0 {tstart} 0 {tstart+20n} {vdig})
rstart start_raw start 1k
cstart start 0 20f

xchip vbat 0 vdig vref clk rst_n start ready done trim0 trim1 trim2 trim3 trim4 trim5 smivref_chip

* next stage: a mos gate and 2 pF
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload vref 0 2p

.control
let tclk = 30.517578e-6
let tstart = 60e-6
let tend = 3.0e-3
let tuntrimmed = tstart - 5e-6
let tearlier = tend - 0.5e-3
save v(vdig) v(vref) v(done) v(start) v(ready) v(xchip.xanalog.a) v(xchip.xanalog.b) i(vbat)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

* the sample as drawn by the header
tran 0.5u $&tend
let vhalf = 0.5 * mean(v(vdig))
meas tran vref_untrimmed find v(vref) at=$&tuntrimmed
meas tran t_start when v(start)=$&vhalf rise=1
meas tran t_done when v(done)=$&vhalf rise=1
meas tran vref_sample find v(vref) at=$&tend
meas tran vref_earlier find v(vref) at=$&tearlier
meas tran va find v(xchip.xanalog.a) at=$&tend
meas tran vb find v(xchip.xanalog.b) at=$&tend
meas tran ibat avg i(vbat) from=$&tearlier to=$&tend
meas tran c0 find v(trim0) at=$&tend
meas tran c1 find v(trim1) at=$&tend
meas tran c2 find v(trim2) at=$&tend
meas tran c3 find v(trim3) at=$&tend
meas tran c4 find v(trim4) at=$&tend
meas tran c5 find v(trim5) at=$&tend
let settle_ms = (tend - t_done) * 1e3
let code = (c0 > 0.9) + 2*(c1 > 0.9) + 4*(c2 > 0.9) + 8*(c3 > 0.9) + 16*(c4 > 0.9) + 32*(c5 > 0.9)
let cal_clocks = (t_done - t_start) / tclk
let ivbat_na = abs(ibat) * 1e9
let offset_uv = abs(vb - va) * 1e6
let drift_uv = abs(vref_sample - vref_earlier) * 1e6

* the same part with mismatch switched off
alterparam mc_mm_switch=0
reset
tran 0.5u $&tend
meas tran vref_nominal find v(vref) at=$&tend

let vref_error_pct = 100 * (vref_sample - vref_nominal) / vref_nominal
let vref_error_untrimmed_pct = 100 * (vref_untrimmed - vref_nominal) / vref_nominal
echo "vref = $&vref_sample"
echo "vref_nominal = $&vref_nominal"
echo "vref_error_pct = $&vref_error_pct"
echo "vref_error_untrimmed_pct = $&vref_error_untrimmed_pct"
echo "offset_uv = $&offset_uv"
echo "cal_clocks = $&cal_clocks"
echo "ivbat_na = $&ivbat_na"
echo "code = $&code"
echo "drift_uv = $&drift_uv"
echo "settle_after_done_ms = $&settle_ms"
.endc
.end
