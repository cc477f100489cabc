v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VDIG}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=IN}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=OUT}
T {VDIG to VBAT shifter, latch imbalanced so that it powers up with OUT low when VDIG is absent} 0 -700 0 0 0.2 0.2 {}
T {complement on VDIG, PMOS body on VDIG} -400 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 0 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 30 0 0 {name=l1 lab=INB}
C {lab_pin.sym} -380 -30 0 0 {name=l2 lab=VDIG}
C {lab_pin.sym} -420 0 0 0 {name=l3 lab=IN}
C {lab_pin.sym} -380 0 0 0 {name=l4 lab=VDIG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 240 0 0 {name=M2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 210 0 0 {name=l5 lab=INB}
C {lab_pin.sym} -380 270 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -420 240 0 0 {name=l7 lab=IN}
C {lab_pin.sym} -380 240 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 20 750 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 720 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 20 720 0 0 {name=l12 lab=VSS}
T {inputs strong against the long PMOS at VDIG 1.62 V and VBAT 4.2 V} 50 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 720 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l13 lab=X}
C {lab_pin.sym} 820 750 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 780 720 0 0 {name=l15 lab=INB}
C {lab_pin.sym} 820 720 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=M5 L=4 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 20 450 0 0 {name=l18 lab=VBAT}
C {lab_pin.sym} -20 480 0 0 {name=l19 lab=X}
C {lab_pin.sym} 20 480 0 0 {name=l20 lab=VBAT}
T {Y side pulls up harder, so Y wins at power-up} 50 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 480 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 510 0 0 {name=l21 lab=X}
C {lab_pin.sym} 820 450 0 0 {name=l22 lab=VBAT}
C {lab_pin.sym} 780 480 0 0 {name=l23 lab=Y}
C {lab_pin.sym} 820 480 0 0 {name=l24 lab=VBAT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l25 lab=VBAT}
C {lab_pin.sym} 0 30 0 0 {name=l26 lab=Y}
T {Y held to VBAT while VBAT ramps} 30 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l27 lab=X}
C {lab_pin.sym} 800 30 0 0 {name=l28 lab=VSS}
T {X held to VSS while VBAT ramps} 830 -20 0 0 0.2 0.2 {}
T {output buffer, OUT is the inverse of Y and drives the control line} 1200 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 480 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 510 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 1220 450 0 0 {name=l30 lab=VBAT}
C {lab_pin.sym} 1180 480 0 0 {name=l31 lab=Y}
C {lab_pin.sym} 1220 480 0 0 {name=l32 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 720 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 1220 750 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1180 720 0 0 {name=l35 lab=Y}
C {lab_pin.sym} 1220 720 0 0 {name=l36 lab=VSS}
