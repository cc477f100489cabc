* smivref output noise from 0.1 to 10 Hz, an estimate from .noise in normal operation
.include "$ROOT/spice/smivref_ota.spice"
.include "$ROOT/spice/smivref_analog.spice"

vbat vbat 0 dc {vdd} ac 0
vdig vdig 0 {vdig}

* logic lines after calibration at mid-scale: all low
xanalog vbat 0 vdig vref 0 0 0 0 0 0 0 0 0 0 ready dec rdy smivref_analog

xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload vref 0 2p

* operating point hint: the search can end in the high-current state or fail at fast_hot
.nodeset v(xanalog.vg)={vdd-1.22} v(xanalog.out)={vdd-1.22} v(xanalog.xota.xload.pm)={vdd-1.4}
+ v(xanalog.a)=0.55 v(xanalog.b)=0.55 v(xanalog.top2)=1.22 v(xanalog.tail)=1.35 v(xanalog.xota.cs)=1.33
+ v(xanalog.xota.dp)=1.0 v(xanalog.xota.dn)=1.0 v(vref)=1.22
.options itl1=400


.control
op
echo "vref_op = $&v(vref)"
noise v(vref) vbat dec 20 0.1 10
setplot noise2
let vref_uvrms = 1e6 * onoise_total
echo "vref_uvrms = $&vref_uvrms"
.endc
.end
