* smivref comparator decision time and kickback for 1 mV on 50 fF inputs
.options method=gear reltol=1e-5 abstol=1e-16 vntol=1e-8
vbat vbat 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1.5u 5n 5n 15u 30u)
vp sp 0 {vdd-1.2+0.5m}
vn sn 0 {vdd-1.2-0.5m}
vsw ctl 0 pwl(0 1 1u 1 1.01u 0)
g1 sp inp cur='(v(sp)-v(inp))*1m*v(ctl)'
g2 sn inn cur='(v(sn)-v(inn))*1m*v(ctl)'
cp inp 0 50f
cn inn 0 50f
x1 vbat 0 clk inp inn dec rdy smivref_comp

* normalised probes
ed dif 0 inp inn 1
bclk clkn 0 v=v(clk)/{vdd}
brdy rdyn 0 v=v(rdy)/{vdd}
bdec decn 0 v=v(dec)/{vdd}

.control
tran 0.1n 18u 0 1n
meas tran d0 find v(dif) at=1.45u
meas tran c0 find v(inp) at=1.45u
meas tran d1 find v(dif) at=3u
meas tran c1 find v(inp) at=3u
meas tran d2 find v(dif) at=16.45u
meas tran d3 find v(dif) at=17.5u
meas tran cmin min v(inp) from=1.5u to=3u
meas tran tclk when v(clkn)=0.5 rise=1
meas tran trdy when v(rdyn)=0.5 rise=1
meas tran tdec when v(decn)=0.5 rise=1
meas tran tclkf when v(clkn)=0.5 fall=1
meas tran trdyf when v(rdyn)=0.5 fall=1
let ready_ns = (trdy-tclk)*1e9
let dec_lead_ns = (trdy-tdec)*1e9
let ready_fall_ns = (trdyf-tclkf)*1e9
let kick_cm_peak_mv = (cmin-c0)*1e3
let kick_cm_after_mv = (c1-c0)*1e3
let kick_diff_after_uv = (d1-d0)*1e6
let kick_diff_clk_fall_uv = (d3-d2)*1e6
echo "ready_ns = $&ready_ns"
echo "dec_lead_ns = $&dec_lead_ns"
echo "ready_fall_ns = $&ready_fall_ns"
echo "kick_cm_peak_mv = $&kick_cm_peak_mv"
echo "kick_cm_after_mv = $&kick_cm_after_mv"
echo "kick_diff_after_uv = $&kick_diff_after_uv"
echo "kick_diff_clk_fall_uv = $&kick_diff_clk_fall_uv"
.endc
.end
