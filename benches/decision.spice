* smivref decision path in calibration: OTA, hold, comparator and level shifters, input errors of plus and minus 100 uV
.include "$ROOT/spice/smivref_ota.spice"
.param tclk=30.517578u tfirst=5u

* gear at trtol=0.3: with the trapezoidal rule, or at trtol=1, a held latch sometimes changed state
* in one step of a few ns; noopiter, because a plain Newton start sometimes puts the trim DAC's
* behavioural resistors at hundreds of kV
.options method=gear trtol=0.3 noopiter

vbat vbat 0 {vdd}
vdig vdig 0 {vdig}

* core mirror with M1 as the diode on VG, fed by a bench PTAT current of 50 nA at 37 C
bref vg 0 i=50n*(temper+273.15)/310.15
xmirror vbat vg vg top2 tail rpl sns smivref_mirror
vtop2 top2 0 1.2
vsns sns 0 0.6

* Q1 at the core current sets the input common mode
ie 0 a dc 50n
xq a e8 0 smivref_pnp
r8 e8 0 1g

* OTA at mid-scale, all code lines low, its half step on HOLD
xota vbat 0 vg tail inp a out 0 0 0 0 0 0 hold smivref_ota

* hold cell with the input short on A; B sits on A
xhold vbat 0 vg out a a ina cref vgr rpl hold short equalize nr smivref_hold

* input error: during the operating point a bench loop finds the input that holds OUT at VGR, and each
* transient applies that input plus the error of each strobe: +100 uV twice, -100 uV twice, then +6 mV
* and -6 mV as at the MSB; the repeats keep a decision after one of the same sign, where the latch once
* kept a memory; each step comes 1 us into the equalize before its strobe
bin inp ina v = v(loop)*0.02*tanh(5e4*(v(vgr)-v(out))) + v(offset) + v(runsel)*v(error)
vloop loop 0 0
voffset offset 0 0
verror error 0 pwl(0 100u {tfirst+1.5*tclk+1u} 100u {tfirst+1.5*tclk+1.1u} -100u
+ {tfirst+3.5*tclk+1u} -100u {tfirst+3.5*tclk+1.1u} 6m {tfirst+4.5*tclk+1u} 6m {tfirst+4.5*tclk+1.1u} -6m)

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

.control
save v(clk) v(dec_d) v(rdy_d) v(error) v(out) v(vgr) v(inp) v(ina)
alter vloop dc=1
op

* at ss, 4.2 V and 0 C gmin and source stepping fail from the noopiter start, and the fallback
* transient ends with OUT at VBAT and the bench loop at its 20 mV limit. An OUT more than 10 mV from
* VGR repeats every operating point of the run from a fresh circuit with the plain Newton start, after
* which source stepping finds the point there.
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

* the six strobes at each step limit; the run ends just before the sixth CLK fall, which starts no decision
alter voffset dc=$&zero_v
tran 10n 188u 0 2u
wrdata decision_2u v(clk) v(dec_d) v(rdy_d) v(error)
tran 10n 188u 0 0.2u
wrdata decision_0.2u v(clk) v(dec_d) v(rdy_d) v(error)
.endc
.end
