* smivref trim dac on the ota, inputs shorted at A as in calibration, output held at VG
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
fq 0 a vsense 1
xpnp a e8 0 smivref_pnp
r8 e8 0 1g

* ota; its output current flows into a copy of VG
xota vbat 0 vg tail inp a out d0 d1 d2 d3 d4 d5 half smivref_ota
eout out 0 vg 0 1

.options abstol=1e-15 method=gear

* operating point hint: without it the first iterations can send a poly body's voltage out of range
.nodeset v(vg)={vdd-1.22} v(tail)=1.42 v(xota.cs)=1.41 v(xota.dp)=1.0 v(xota.dn)=1.0 v(a)=0.58
.options itl1=400
