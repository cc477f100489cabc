* smivref hold cell with the ota, VG step at HOLD, replica level and integration on OUT
vbat vbat 0 {vdd}

* core stand-in, M1 into a resistor closes the loop through the ota at about 50 nA
ie 0 inn dc 50n
xq inn e8 0 smivref_pnp
r8 e8 0 1g
xmirror vbat vg b top2 tail rpl sns smivref_mirror
rb b 0 11.6meg
vtop2 top2 0 1.2
vsns sns 0 0.6
cgate vg vbat 15p

* ota and hold, code lines low, HALF on the HOLD line
xpair cs inp inn dp dn smivref_inpair
xload vbat 0 dp dn out smivref_ota_load
xdac vbat 0 vg 0 0 0 0 0 0 hold dp dn tail cs smivref_trimdac
xhold vbat 0 vg out a b inp cref vgr rpl hold short eq smivref_hold
ccomp1 out 0 45f
ccomp2 cref 0 45f

* A follows INN, then 100 uV above it for the second integration
ea a0 0 inn 0 1
va a a0 pwl(0 0 230u 0 230.1u 100u)

* HOLD, then SHORT, then two equalize and release cycles
bhold hold 0 v=v(vbat)*(time>100u)
bshort short 0 v=v(vbat)*(time>150u)
beq eq 0 v=v(vbat)*(((time>200u)&&(time<210u))||((time>240u)&&(time<250u)))

.control
tran 20n 270u
meas tran vg_before find v(vg) at=99u
meas tran vg_after find v(vg) at=102u
meas tran vg_late find v(vg) at=199u
meas tran vgr_late find v(vgr) at=199u
meas tran out1a find v(out) at=210.2u
meas tran out1b find v(out) at=225.1u
meas tran out2a find v(out) at=250.2u
meas tran out2b find v(out) at=265.1u
let vg_step = (vg_after-vg_before)*1e6
let vg_drift = (vg_late-vg_after)*1e3
let vgr_offset = (vgr_late-vg_late)*1e3
let out_zero = (out1b-out1a)*1e3
let out_100u = (out2b-out2a)*1e3
let per_100u = out_100u-out_zero
echo "hold_vg_step_uv = $&vg_step"
echo "hold_vg_drift_mv = $&vg_drift"
echo "hold_vgr_minus_vg_mv = $&vgr_offset"
echo "hold_out_zero_input_mv = $&out_zero"
echo "hold_out_per_100uv_mv = $&per_100u"
.endc
.end
