* smivref core block bench
vbat vbat 0 {vdd}

* core
xmirror vbat vg vrefm top2m tailm rplm snsm smivref_mirror
vim1 vrefm vref 0
vim2 top2m top2 0
xres vref a top2 b e8 0 smivref_res
xpnp a e8 0 smivref_pnp

* input pair, replica and sense loads
vitail tailm tail 0
btail tail 0 v=v(a)+0.95
virpl rplm 0 1.2
visns snsm 0 1.0

* amplifier stand-in
* the OTA is replaced here by a behavioural amplifier of gain 1e4 used only by this block bench.
* its output is offset 1.2 V below VBAT, near the mirror VSG, so the finite gain leaves tens of uV at the input.
bamp ampx 0 v=max(min(v(vbat)-1.2+1e4*(v(b)-v(a)), v(vbat)), 0.2)
ramp ampx vg 3meg
cvg vg vbat 25p

* mirror copy for the gate capacitance
xcopy vbat vgx d1x d2x dtx rx sx smivref_mirror
vgx vgx 0 1.8
vd1x d1x 0 1.2
vd2x d2x 0 1.2
vdtx dtx 0 1.5
vrx rx 0 1.2
vsx sx 0 1.0

* the default tolerances stop the loop some 0.2 mV off in VREF, so they are tightened here
.options reltol=1e-5 abstol=1e-14 vntol=1e-8
.nodeset v(vg)={vdd-1.2} v(vref)=1.2 v(a)=0.6 v(b)=0.6 v(top2)=1.2

.control
op
let vsg = v(vbat)-v(vg)
let i_m1 = 1e9*i(vim1)
let i_m2 = 1e9*i(vim2)
let i_tail = 1e9*i(vitail)
let i_rpl = 1e9*i(virpl)
let i_sns = 1e9*i(visns)
let vsd_m1 = v(vbat)-v(vref)
let vsd_tail = v(vbat)-v(tail)
let offset = 1e6*(v(b)-v(a))
let vgop = v(vg)
let vrop = v(vref)
let vtop = v(tail)
echo "vref = $&v(vref)"
echo "vbe1 = $&v(a)"
echo "vg = $&vgop"
echo "vsg = $&vsg"
echo "i_m1_na = $&i_m1"
echo "i_m2_na = $&i_m2"
echo "i_tail_na = $&i_tail"
echo "i_rpl_na = $&i_rpl"
echo "i_sns_na = $&i_sns"
echo "vsd_m1 = $&vsd_m1"
echo "vsd_tail = $&vsd_tail"
echo "input_error_uv = $&offset"

* gate capacitance on vg
alter vgx dc = $&vgop
alter vd1x dc = $&vrop
alter vd2x dc = $&vrop
alter vdtx dc = $&vtop
alter @vgx[acmag] = 1
ac dec 5 1 1k
let cvg = -imag(i(vgx))/(2*pi*frequency)
meas ac c_vg find cvg at=10
let c_vg_pf = 1e12*c_vg
echo "c_vg_pf = $&c_vg_pf"

* line regulation
dc vbat 2.35 4.25 0.05
meas dc vref_low find v(vref) at=2.4
meas dc vref_high find v(vref) at=4.2
let shift = 100*(vref_high-vref_low)/vref_low
echo "vref_shift_pct = $&shift"
.endc
.end
