* smivref ota input offset at mid-scale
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
let vos = (v(inp)-v(inn))*1e6
echo "ota_offset_uv = $&vos"
.endc
.end
