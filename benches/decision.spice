* smivref decision path in calibration: OTA pair and load, hold, comparator and level shifters, the residual sequences of parts with +6 and -6 mV of offset, then plus and minus 100 uV
.param tclk=30.517578u tfirst=5u

* gear at trtol=0.3: with the trapezoidal rule, or at trtol=1, a held latch sometimes changed state
* in one step of a few ns; noopiter, because a plain Newton start can put behavioural parts at
* hundreds of kV
.options method=gear trtol=0.3 noopiter

vbat vbat 0 {vdd}
vdig vdig 0 {vdig}

* core mirror units: one as the diode on VG at the core's 12.5 nA a unit, a PTAT bench current, one
* into the replica, three into the OTA tail, each a unit of the mirror cell
bref vg 0 i=12.5n*(temper+273.15)/310.15
xunit_vg vbat vg vg mirror_unit
xunit_rpl vbat vg rpl mirror_unit
xunit_t1 vbat vg tail mirror_unit
xunit_t2 vbat vg tail mirror_unit
xunit_t3 vbat vg tail mirror_unit

* Q1 at the core current sets the input common mode
ie 0 a dc 50n
xq a e8 0 smivref_pnp
r8 e8 0 1g

* OTA pair and load; the trim DAC at mid-scale sources 32 units of about 37 pA into each load node.
* Its code stays fixed here, and its behavioural reference resistors and unit stacks cost about
* four fifths of every transient step, so it is two bench sources.
xpair tail inp a dp dn smivref_inpair
xload vbat 0 dp dn out smivref_ota_load
idac_p vbat dp 1.18n
idac_n vbat dn 1.18n

* hold cell with the input short on A; B sits on A
xhold vbat 0 vg out a a ina cref vgr rpl hold short equalize nr smivref_hold

* input error: during the operating point a bench loop finds the input that holds OUT at VGR, and each
* transient applies that input plus the error of each strobe: the residuals that the searches of a
* +6 mV and of a -6 mV part meet, then +100 uV twice and -100 uV twice; each step comes 1 us into the
* equalize before its strobe
bin inp ina v = v(loop)*0.02*tanh(5e4*(v(vgr)-v(out))) + v(offset) + v(runsel)*v(error)
vloop loop 0 0
voffset offset 0 0
verror error 0 pwl(0 6m
+ {tfirst+0.5*tclk+1u} 6m {tfirst+0.5*tclk+1.1u} 2.8m
+ {tfirst+1.5*tclk+1u} 2.8m {tfirst+1.5*tclk+1.1u} 1.2m
+ {tfirst+2.5*tclk+1u} 1.2m {tfirst+2.5*tclk+1.1u} 0.4m
+ {tfirst+3.5*tclk+1u} 0.4m {tfirst+3.5*tclk+1.1u} -6m
+ {tfirst+4.5*tclk+1u} -6m {tfirst+4.5*tclk+1.1u} -2.8m
+ {tfirst+5.5*tclk+1u} -2.8m {tfirst+5.5*tclk+1.1u} -1.2m
+ {tfirst+6.5*tclk+1u} -1.2m {tfirst+6.5*tclk+1.1u} -0.4m
+ {tfirst+7.5*tclk+1u} -0.4m {tfirst+7.5*tclk+1.1u} 100u
+ {tfirst+9.5*tclk+1u} 100u {tfirst+9.5*tclk+1.1u} -100u)

xcomp vbat 0 equalize strobe out cref nr dec rdy smivref_comp

* logic timing in kit gates on VDIG: CLK falls at tfirst and starts the first integration; the strobe
* follows CLK from the first strobe on, and equalize runs in CLK high once RDY is seen, and before the
* first strobe; RUN holds equalize off for the operating point that finds the zero-current input
vclk clk_src 0 pulse({vdig} 0 {tfirst} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 1k
cclk clk 0 20f
vfirst first 0 pwl(0 {vdig} {tfirst+tclk/4} {vdig} {tfirst+tclk/4+1n} 0)
vlater later 0 pwl(0 0 {tfirst+tclk/4} 0 {tfirst+tclk/4+1n} {vdig})
vrun runsel 0 0
brun run 0 v = {vdig}*v(runsel)
xand_strobe clk later 0 0 vdig vdig strobe_l sky130_fd_sc_hd__and2_1
xand_run clk run 0 0 vdig vdig clk_run sky130_fd_sc_hd__and2_1
xor_eq rdy_d first clk_run 0 0 vdig vdig eq_l sky130_fd_sc_hd__o21a_1

* each control line through a kit buffer on VDIG and an up shifter
xbuf_hold vdig 0 0 vdig vdig hold_b sky130_fd_sc_hd__buf_1
xbuf_short vdig 0 0 vdig vdig short_b sky130_fd_sc_hd__buf_1
xbuf_strobe strobe_l 0 0 vdig vdig strobe_b sky130_fd_sc_hd__buf_1
xbuf_eq eq_l 0 0 vdig vdig eq_b sky130_fd_sc_hd__buf_1
xls_hold vbat vdig 0 hold_b hold smivref_lsup
xls_short vbat vdig 0 short_b short smivref_lsup
xls_eq vbat vdig 0 eq_b equalize smivref_lsup
xls_strobe vbat vdig 0 strobe_b strobe smivref_lsup

* DEC and RDY as the logic sees them
xls_dec vdig 0 dec dec_s smivref_lsdn
xls_rdy vdig 0 rdy rdy_s smivref_lsdn
xbuf_dec dec_s 0 0 vdig vdig dec_d sky130_fd_sc_hd__buf_1
xbuf_rdy rdy_s 0 0 vdig vdig rdy_d sky130_fd_sc_hd__buf_1

* one unit of smivref_mirror, 14 in series of W 4.5 and L 20
.subckt mirror_unit s g d
xm1 n1 g s s sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xm2 n2 g n1 s sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xm3 n3 g n2 s sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xm4 n4 g n3 s sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xm5 n5 g n4 s sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xm6 n6 g n5 s sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xm7 n7 g n6 s sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xm8 n8 g n7 s sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xm9 n9 g n8 s sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xm10 n10 g n9 s sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xm11 n11 g n10 s sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xm12 n12 g n11 s sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xm13 n13 g n12 s sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
xm14 d g n13 s sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644
.ends

.control
save v(clk) v(dec_d) v(rdy_d) v(error) v(out) v(vgr) v(inp) v(ina) v(vbat) v(strobe)
+ v(xcomp.capen) v(xcomp.on) v(xcomp.op) v(xcomp.yp) v(xcomp.yn)
alter vloop dc=1
op

* an OUT more than 10 mV from VGR repeats the operating point from a fresh circuit with the plain
* Newton start, after which source stepping finds the point
if abs(v(out) - v(vgr)) > 10m
  reset
  alter vloop dc=1
  optran 1 1 1 100n 10u 0
  op
end
let zero_uv = 1e6*(v(inp)-v(ina))
let settle_uv = 1e6*(v(out)-v(vgr))
echo "zero_input_uv = $&zero_uv"
echo "zero_settle_uv = $&settle_uv"
let zero_v = 1e-6*zero_uv
alter vloop dc=0
alter vrun dc=1

* the twelve strobes at each step limit; the run ends just before the twelfth CLK fall, which starts
* no decision
alter voffset dc=$&zero_v
tran 10n 371u 0 2u
rusage time
wrdata decision_2u v(clk) v(dec_d) v(rdy_d) v(error) v(vbat) v(strobe) v(xcomp.capen) v(xcomp.on) v(xcomp.op) v(xcomp.yp) v(xcomp.yn)
tran 10n 371u 0 0.2u
rusage time
wrdata decision_0.2u v(clk) v(dec_d) v(rdy_d) v(error) v(vbat) v(strobe) v(xcomp.capen) v(xcomp.on) v(xcomp.op) v(xcomp.yp) v(xcomp.yn)
.endc
.end
