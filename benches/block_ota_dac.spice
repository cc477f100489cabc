* smivref trim dac level, step, range and half step referred to the ota input
* a level is the input the dac adds, INP above INN counted positive
vbat vbat 0 {vdd}

* core mirror with M1 as the diode, fed by an ideal PTAT 50 nA
bref vg 0 i=50n*(temper+273.15)/310.15
xmirror vbat vg vg top2 tail rpl sns smivref_mirror
vtop2 top2 0 1.2
vrpl rpl 0 1
vsns sns 0 0.6

* common mode from Q1 at the core current
ie 0 cm dc 50n
xq cm e8 0 smivref_pnp
r8 e8 0 1g

* ota as in smivref_ota, output held at VBAT - 1.1 V by an ideal loop on INN
vin inp cm 0
xpair tail inp inn dp dn smivref_inpair
xload vbat 0 dp dn out smivref_ota_load
xdac vbat 0 vg d0 d1 d2 d3 d4 d5 half dp dn smivref_trimdac
einn inn cm out target 1
vtarget target 0 {vdd-1.1}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vhalf half 0 0

.control
op
let vbatv = v(vbat)
set vbatline = $&vbatv

alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=$vbatline
alter vhalf dc=0
op
let level = (v(inn)-v(inp))*1e3
set lo = $&level

alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=0
alter vhalf dc=0
op
let level = (v(inn)-v(inp))*1e3
set mid = $&level

alter vd0 dc=$vbatline
alter vd1 dc=$vbatline
alter vd2 dc=$vbatline
alter vd3 dc=$vbatline
alter vd4 dc=$vbatline
alter vd5 dc=0
alter vhalf dc=0
op
let level = (v(inn)-v(inp))*1e3
set hi = $&level

alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=0
alter vhalf dc=$vbatline
op
let level = (v(inn)-v(inp))*1e3
set midhalf = $&level

let step = ($hi - $lo)/63*1e3
let mid_uv = $mid*1e3
let half_steps = ($mid - $midhalf)*1e3/step
let lo = $lo
let hi = $hi
echo "dac_step_uv = $&step"
echo "dac_range_lo_mv = $&lo"
echo "dac_range_hi_mv = $&hi"
compose ends values abs($lo) abs($hi)
let range_mv = vecmin(ends)
echo "dac_range_mv = $&range_mv"
echo "dac_mid_uv = $&mid_uv"
echo "dac_half_steps = $&half_steps"
.endc
.end
