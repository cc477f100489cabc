* smivref ota input offset at mid-scale
.include "$ROOT/spice/smivref_ota.spice"
vbat vbat 0 {vdd}

* core current: the core's difference of VBE, 1.0175 VT ln 8, across the kit's R1
xres rv ra rt b 0 0 smivref_res
vra ra 0 0.6
vrv rv 0 0.6
vrt rt b 0
bdvbe bp 0 v=1.0175*ln(8)*8.617333e-5*(temper+273.15)
vsense bp b 0

* mirror with M1 as its diode, so VG and the tail follow the core current
fcore vg 0 vsense 1
xmirror vbat vg vg top2 tail rpl sns smivref_mirror
vtop2 top2 0 1.2
vrpl rpl 0 1.2
vsns sns 0 1.0

* common mode: Q1 at the core current
fq 0 cm vsense 1
xpnp cm e8 0 smivref_pnp
r8 e8 0 1g

* ota with every line low, output held at VG by an ideal loop on INN
xota vbat 0 vg tail cm inn out 0 0 0 0 0 0 0 smivref_ota
einn inn cm out vg 1

* operating point hint: without it the first iterations can send a poly body's voltage out of range
.nodeset v(vg)={vdd-1.22} v(tail)=1.42 v(xota.cs)=1.41 v(xota.dp)=1.0 v(xota.dn)=1.0 v(cm)=0.58
.options itl1=400

.control
op
let vos = (v(cm)-v(inn))*1e6
echo "ota_offset_uv = $&vos"
.endc
.end
