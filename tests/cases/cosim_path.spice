* logic co-simulation from a run folder whose path has capitals
.param vdig=1.8
vdig vdig 0 {vdig}
vclk clk_raw 0 pulse(0 1.8 20u 20n 20n 15.24u 30.52u)
rclk clk_raw clk 1k
vrst rst_raw 0 pwl(0 0 5u 0 5.02u 1.8)
rrst rst_raw rst_n 1k
xchip vbat 0 vdig vref clk rst_n 0 0 done trim0 trim1 trim2 trim3 trim4 trim5 smivref_chip
vbat vbat 0 3.0
.control
tran 100n 60u
meas tran trim5 find v(trim5) at=60u
meas tran trim4 find v(trim4) at=60u
echo "figure trim5 = $&trim5"
echo "figure trim4 = $&trim4"
.endc
.end
