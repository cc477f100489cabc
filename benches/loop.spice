* smivref core loop gain by Tian's method at the mirror gate, vref loaded with 2 pF
.include "$ROOT/spice/smivref_ota.spice"

vbat vbat 0 {vdd}

* the analog top's loop with a probe between the amplifier and the hold switch;
* calibration lines low, as in normal operation
xpnp a e8 0 smivref_pnp
xres vref a top2 b e8 0 smivref_res
xmirror vbat vg vref top2 tail rpl sns smivref_mirror
xota vbat 0 vg tail inp a amp 0 0 0 0 0 0 0 smivref_ota
xhold vbat 0 vg out a b inp cref vgr rpl 0 0 0 nr smivref_hold
xcomp vbat 0 0 0 out cref nr dec rdy smivref_comp
xstartup vbat 0 vg sns ready a b vref e8 smivref_startup

* probe: vprobe carries the loop, iprobe injects current into the load side
vprobe out amp dc 0 ac 0
iprobe 0 out dc 0 ac 0

xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload vref 0 2p

* operating point hint: the search can end in the high-current state or fail at fast_hot
.nodeset v(vg)={vdd-1.22} v(out)={vdd-1.22} v(amp)={vdd-1.22} v(xota.xload.pm)={vdd-1.4}
+ v(a)=0.55 v(b)=0.55 v(top2)=1.22 v(tail)=1.35 v(xota.cs)=1.33 v(xota.dp)=1.0 v(xota.dn)=1.0 v(vref)=1.22
.options itl1=400


.control
op

* at ss, 4.2 V and 0 C the search ends with VREF at 0.5 V and READY low, a point that the start-up
* cell leaves within 50 us of a transient. READY low sends each operating point of the run to a 10 ms
* transient from zero, and a state that READY accepts stays as found.
if v(ready) < 0.5 * v(vbat)
  optran 0 0 0 10u 10m 0
  op
end
echo "vref_op = $&v(vref)"

* voltage injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 0.1 1meg
let tv = -v(amp) / v(out)

* a transient operating point numbers plots of its own, so the run is found by name
set voltage_plot = $curplot

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.1 1meg
let idrive = -i(vprobe)
let ti = -idrive / (idrive + 1)

let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180 / pi * cph(t)
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf_hz
let phase_margin_deg = 180 + phase_at_ugf
echo "ugf_hz = $&ugf_hz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
