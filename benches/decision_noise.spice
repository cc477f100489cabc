* smivref ota decision noise in calibration, an estimate from .noise over the integration bandwidth
.include "$ROOT/spice/smivref_ota.spice"
vbat vbat 0 {vdd}

* bias: the core's difference of VBE, 1.0175 VT ln 8, across the kit's R1, into a mirror with M1 as its diode
xres rv ra rt b 0 0 smivref_res
vra ra 0 0.6
vrv rv 0 0.6
vrt rt b 0
bdvbe bp 0 v=1.0175*ln(8)*8.617333e-5*(temper+273.15)
vsense bp b 0
fcore vgb 0 vsense 1
xbias vbat vgb vgb top2b tailb rplb snsb smivref_mirror
vtop2b top2b 0 1.2
vtailb tailb 0 1.5
vrplb rplb 0 1.2
vsnsb snsb 0 1.0

* the ota's mirror with its gate held, as CH holds VG during calibration; the control copies the bias gate
vvg vg 0 {vdd-1.2}
xmirror vbat vg vref top2 tail rpl sns smivref_mirror
vvref vref 0 1.2
vtop2 top2 0 1.2
vrpl rpl 0 1.2
vsns sns 0 1.0

* inputs shorted at A as in calibration, through a noiseless source in place of the NMOS input switch
fq 0 a vsense 1
xpnp a e8 0 smivref_pnp
r8 e8 0 1g
vin inp a dc 0 ac 1

* ota at mid-scale; HALF is low, because HALF high turns on the NMOS of its inverter, whose noise is
* not usable in this kit, and the half unit only changes side
xota vbat 0 vg tail inp a out 0 0 0 0 0 0 0 smivref_ota

* the output current is what the integration node integrates; it is read into a copy of VG
vout out vgo 0
evgo vgo 0 vg 0 1
hout nout 0 vout 1

* the poly bodies are noiseless in .noise: their thermal noise enters as currents across each chain,
* scaled in the control section (DAC R, limiter bias RL, limiter bypass RB)
ir_dac xota.xdac.x 0 dc 0 ac 0
ir_lim xota.xdac.xl 0 dc 0 ac 0
ir_byp tail xota.cs dc 0 ac 0
btemp tk 0 v=temper+273.15

* operating point hint: without it the first iterations can send a poly body's voltage out of range
.nodeset v(vgb)={vdd-1.22} v(tail)=1.42 v(xota.cs)=1.41 v(xota.dp)=1.0 v(xota.dn)=1.0 v(a)=0.58
.options itl1=400

.control
op
let vgbias = v(vgb)
alter vvg dc = vgbias
op
let vg_held = v(vg)
let kt = 1.380649e-23 * v(tk)
let r_dac = v(xota.xdac.x) / @m.xota.xdac.xmnx.msky130_fd_pr__nfet_g5v0d10v5[id]
let r_lim = v(xota.xdac.xl) / @m.xota.xdac.xmnl.msky130_fd_pr__nfet_g5v0d10v5[id]
let r_byp = r_lim / 6
echo "vg_held = $&vg_held"
set kt = $&kt
set r_dac = $&r_dac
set r_lim = $&r_lim
set r_byp = $&r_byp

* T = 15.26 us of CLK low, bandwidth 1/(2T), from 1 Hz
noise v(nout) vin dec 40 1 32.77k
let devices_uvrms = 1e6 * inoise_total
set devices_uvrms = $&devices_uvrms

* resistor currents referred to the input through the gain from vin
alter vin acmag=1
ac dec 40 1 32.77k
let gain = v(nout)
set gainplot = $curplot
alter vin acmag=0
alter ir_dac acmag=1
ac dec 40 1 32.77k
let h_dac = v(nout) / {$gainplot}.gain
let df = frequency * (10^(1/40) - 1)
let s_dac = mean(abs(h_dac)^2 * df) * length(df) * 4 * $kt / $r_dac
set s_dac = $&s_dac
alter ir_dac acmag=0
alter ir_lim acmag=1
ac dec 40 1 32.77k
let h_lim = v(nout) / {$gainplot}.gain
let df = frequency * (10^(1/40) - 1)
let s_lim = mean(abs(h_lim)^2 * df) * length(df) * 4 * $kt / $r_lim
set s_lim = $&s_lim
alter ir_lim acmag=0
alter ir_byp acmag=1
ac dec 40 1 32.77k
let h_byp = v(nout) / {$gainplot}.gain
let df = frequency * (10^(1/40) - 1)
let s_byp = mean(abs(h_byp)^2 * df) * length(df) * 4 * $kt / $r_byp
let resistors_uvrms = 1e6 * sqrt($s_dac + $s_lim + s_byp)
let devices_uvrms = $devices_uvrms
let noise_uvrms = sqrt(devices_uvrms^2 + resistors_uvrms^2)
let noise_4sigma_uv = 4 * noise_uvrms
echo "devices_uvrms = $&devices_uvrms"
echo "resistors_uvrms = $&resistors_uvrms"
echo "noise_uvrms = $&noise_uvrms"
echo "noise_4sigma_uv = $&noise_4sigma_uv"
.endc
.end
