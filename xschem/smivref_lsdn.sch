v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDIG}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=OUT}
T {VBAT to VDIG shifter, two inverters on VDIG, PMOS bodies on VDIG} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=INB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDIG}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDIG}
T {off for any IN above VDIG} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 20 270 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 20 240 0 0 {name=l8 lab=VSS}
T {weak, threshold raised a little above mid VDIG} 50 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=VDIG}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=INB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDIG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 240 0 0 {name=M4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 420 270 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 380 240 0 0 {name=l15 lab=INB}
C {lab_pin.sym} 420 240 0 0 {name=l16 lab=VSS}
