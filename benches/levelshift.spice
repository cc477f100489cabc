* smivref level shifters, power-up state, delays and idle current
.options method=gear reltol=1e-4

* up shifter powered up with VDIG absent, and with VDIG present and IN low
vb1 vb1 0 pwl(0 0 100u {vdd})
xa vb1 0 0 0 oa smivref_lsup
vb2 vb2 0 pwl(0 0 100u {vdd})
vd2 vd2 0 {vdig}
xb vb2 vd2 0 0 ob smivref_lsup

* up shifter switching into 50 fF
vb3 vb3 0 {vdd}
vd3 vd3 0 {vdig}
vin in 0 pulse(0 {vdig} 150u 2n 2n 20u 40u)
xc vb3 vd3 0 in oc smivref_lsup
cl1 oc 0 50f

* down shifter with VBAT ramping, and switching into 10 fF
vd4 vd4 0 {vdig}
xd vd4 0 ob od smivref_lsdn
vd5 vd5 0 {vdig}
xe vd5 0 oc oe smivref_lsdn
cl2 oe 0 10f

* normalised probes
bin inn 0 v=v(in)/{vdig}
boc ocn 0 v=v(oc)/{vdd}
boe oen 0 v=v(oe)/{vdig}

.control
tran 10n 200u 0 20n
meas tran lsup_out_max_vdig_absent max v(oa) from=0 to=140u
meas tran lsup_out_max_in_low max v(ob) from=0 to=140u
meas tran lsdn_out_max_vbat_ramp max v(od) from=0 to=140u
meas tran tin_r when v(inn)=0.5 rise=1
meas tran tin_f when v(inn)=0.5 fall=1
meas tran toc_r when v(ocn)=0.5 rise=1
meas tran toc_f when v(ocn)=0.5 fall=1
meas tran toe_r when v(oen)=0.5 rise=1
meas tran toe_f when v(oen)=0.5 fall=1
meas tran iup_hi avg i(vb3) from=160u to=169u
meas tran iup_lo avg i(vb3) from=180u to=189u
meas tran idn_hi avg i(vd5) from=160u to=169u
meas tran idn_lo avg i(vd5) from=180u to=189u
let lsup_rise_ns = (toc_r - tin_r)*1e9
let lsup_fall_ns = (toc_f - tin_f)*1e9
let lsdn_rise_ns = (toe_r - toc_r)*1e9
let lsdn_fall_ns = (toe_f - toc_f)*1e9
let powerup_v = max(max(lsup_out_max_vdig_absent, lsup_out_max_in_low), lsdn_out_max_vbat_ramp)
let lsup_idle_pa = -min(iup_hi, iup_lo)*1e12
let lsdn_idle_pa = -min(idn_hi, idn_lo)*1e12
echo "lsup_out_max_vdig_absent = $&lsup_out_max_vdig_absent"
echo "lsup_out_max_in_low = $&lsup_out_max_in_low"
echo "lsdn_out_max_vbat_ramp = $&lsdn_out_max_vbat_ramp"
echo "powerup_v = $&powerup_v"
echo "lsup_rise_ns = $&lsup_rise_ns"
echo "lsup_fall_ns = $&lsup_fall_ns"
echo "lsdn_rise_ns = $&lsdn_rise_ns"
echo "lsdn_fall_ns = $&lsdn_fall_ns"
echo "lsup_idle_pa = $&lsup_idle_pa"
echo "lsdn_idle_pa = $&lsdn_idle_pa"
.endc
.end
