v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=S}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=INP}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=INN}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=DP}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=DN}
T {common-centroid rows D A B B A D and D B A A B D, A = INP side, B = INN side, D = dummy} 0 -700 0 0 0.25 0.25 {}
T {4 units a side of W 20 and L 8, 640 um2 a side for about 0.67 mV sigma of the pair, deep weak inversion at 18 nA a side} 0 -660 0 0 0.25 0.25 {}
T {row 1} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 60 0 0 {name=MD1 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l1 lab=S}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=S}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=S}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 60 0 0 {name=MA1 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 90 0 0 {name=l5 lab=DP}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=S}
C {lab_pin.sym} 240 60 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 280 60 0 0 {name=l8 lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 60 0 0 {name=MB1 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 90 0 0 {name=l9 lab=DN}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=S}
C {lab_pin.sym} 500 60 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 540 60 0 0 {name=l12 lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 60 0 0 {name=MB2 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 90 0 0 {name=l13 lab=DN}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=S}
C {lab_pin.sym} 760 60 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 800 60 0 0 {name=l16 lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 60 0 0 {name=MA2 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 90 0 0 {name=l17 lab=DP}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=S}
C {lab_pin.sym} 1020 60 0 0 {name=l19 lab=INP}
C {lab_pin.sym} 1060 60 0 0 {name=l20 lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 60 0 0 {name=MD2 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l21 lab=S}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=S}
C {lab_pin.sym} 1280 60 0 0 {name=l23 lab=S}
C {lab_pin.sym} 1320 60 0 0 {name=l24 lab=S}
T {row 2} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 380 0 0 {name=MD3 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l25 lab=S}
C {lab_pin.sym} 20 350 0 0 {name=l26 lab=S}
C {lab_pin.sym} -20 380 0 0 {name=l27 lab=S}
C {lab_pin.sym} 20 380 0 0 {name=l28 lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 380 0 0 {name=MB3 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l29 lab=DN}
C {lab_pin.sym} 280 350 0 0 {name=l30 lab=S}
C {lab_pin.sym} 240 380 0 0 {name=l31 lab=INN}
C {lab_pin.sym} 280 380 0 0 {name=l32 lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 380 0 0 {name=MA3 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l33 lab=DP}
C {lab_pin.sym} 540 350 0 0 {name=l34 lab=S}
C {lab_pin.sym} 500 380 0 0 {name=l35 lab=INP}
C {lab_pin.sym} 540 380 0 0 {name=l36 lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 380 0 0 {name=MA4 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l37 lab=DP}
C {lab_pin.sym} 800 350 0 0 {name=l38 lab=S}
C {lab_pin.sym} 760 380 0 0 {name=l39 lab=INP}
C {lab_pin.sym} 800 380 0 0 {name=l40 lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 380 0 0 {name=MB4 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l41 lab=DN}
C {lab_pin.sym} 1060 350 0 0 {name=l42 lab=S}
C {lab_pin.sym} 1020 380 0 0 {name=l43 lab=INN}
C {lab_pin.sym} 1060 380 0 0 {name=l44 lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 380 0 0 {name=MD4 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l45 lab=S}
C {lab_pin.sym} 1320 350 0 0 {name=l46 lab=S}
C {lab_pin.sym} 1280 380 0 0 {name=l47 lab=S}
C {lab_pin.sym} 1320 380 0 0 {name=l48 lab=S}
