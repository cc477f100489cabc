v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VG}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=D0}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=D1}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=D2}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=D3}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=D4}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=D5}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=HALF}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=DP}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=DN}
T {unit reference VU carries a PTAT copy plus a VBE/R current, flat in temperature like the pair gm} 0 -720 0 0 0.25 0.25 {}
T {a line high steers its bit into DN (D5 low does, it is the inverted MSB), HALF high moves a half unit to DP} 0 -680 0 0 0.25 0.25 {}
T {every unit, bit and reference device is built from 20 um fingers so that all sit in one model bin} 0 -640 0 0 0.25 0.25 {}
T {PTAT copy into the PNP bias} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 60 0 0 {name=MPP1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l1 lab=p1}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VBAT}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=VG}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=VBAT}
T {22 in series, about 1.4 nA, narrow so the copy stays short} -20 105 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 60 0 0 {name=MPP2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 90 0 0 {name=l5 lab=p2}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=p1}
C {lab_pin.sym} 240 60 0 0 {name=l7 lab=VG}
C {lab_pin.sym} 280 60 0 0 {name=l8 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 60 0 0 {name=MPP3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 90 0 0 {name=l9 lab=p3}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=p2}
C {lab_pin.sym} 500 60 0 0 {name=l11 lab=VG}
C {lab_pin.sym} 540 60 0 0 {name=l12 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 60 0 0 {name=MPP4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 90 0 0 {name=l13 lab=p4}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=p3}
C {lab_pin.sym} 760 60 0 0 {name=l15 lab=VG}
C {lab_pin.sym} 800 60 0 0 {name=l16 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 60 0 0 {name=MPP5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 90 0 0 {name=l17 lab=p5}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=p4}
C {lab_pin.sym} 1020 60 0 0 {name=l19 lab=VG}
C {lab_pin.sym} 1060 60 0 0 {name=l20 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 60 0 0 {name=MPP6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l21 lab=p6}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=p5}
C {lab_pin.sym} 1280 60 0 0 {name=l23 lab=VG}
C {lab_pin.sym} 1320 60 0 0 {name=l24 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 60 0 0 {name=MPP7 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 90 0 0 {name=l25 lab=p7}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=p6}
C {lab_pin.sym} 1540 60 0 0 {name=l27 lab=VG}
C {lab_pin.sym} 1580 60 0 0 {name=l28 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 60 0 0 {name=MPP8 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 90 0 0 {name=l29 lab=p8}
C {lab_pin.sym} 1840 30 0 0 {name=l30 lab=p7}
C {lab_pin.sym} 1800 60 0 0 {name=l31 lab=VG}
C {lab_pin.sym} 1840 60 0 0 {name=l32 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 280 0 0 {name=MPP9 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l33 lab=p9}
C {lab_pin.sym} 20 250 0 0 {name=l34 lab=p8}
C {lab_pin.sym} -20 280 0 0 {name=l35 lab=VG}
C {lab_pin.sym} 20 280 0 0 {name=l36 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 280 0 0 {name=MPP10 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 310 0 0 {name=l37 lab=p10}
C {lab_pin.sym} 280 250 0 0 {name=l38 lab=p9}
C {lab_pin.sym} 240 280 0 0 {name=l39 lab=VG}
C {lab_pin.sym} 280 280 0 0 {name=l40 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 280 0 0 {name=MPP11 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 310 0 0 {name=l41 lab=p11}
C {lab_pin.sym} 540 250 0 0 {name=l42 lab=p10}
C {lab_pin.sym} 500 280 0 0 {name=l43 lab=VG}
C {lab_pin.sym} 540 280 0 0 {name=l44 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 280 0 0 {name=MPP12 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 310 0 0 {name=l45 lab=p12}
C {lab_pin.sym} 800 250 0 0 {name=l46 lab=p11}
C {lab_pin.sym} 760 280 0 0 {name=l47 lab=VG}
C {lab_pin.sym} 800 280 0 0 {name=l48 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 280 0 0 {name=MPP13 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 310 0 0 {name=l49 lab=p13}
C {lab_pin.sym} 1060 250 0 0 {name=l50 lab=p12}
C {lab_pin.sym} 1020 280 0 0 {name=l51 lab=VG}
C {lab_pin.sym} 1060 280 0 0 {name=l52 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 280 0 0 {name=MPP14 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 310 0 0 {name=l53 lab=p14}
C {lab_pin.sym} 1320 250 0 0 {name=l54 lab=p13}
C {lab_pin.sym} 1280 280 0 0 {name=l55 lab=VG}
C {lab_pin.sym} 1320 280 0 0 {name=l56 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 280 0 0 {name=MPP15 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 310 0 0 {name=l57 lab=p15}
C {lab_pin.sym} 1580 250 0 0 {name=l58 lab=p14}
C {lab_pin.sym} 1540 280 0 0 {name=l59 lab=VG}
C {lab_pin.sym} 1580 280 0 0 {name=l60 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 280 0 0 {name=MPP16 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 310 0 0 {name=l61 lab=p16}
C {lab_pin.sym} 1840 250 0 0 {name=l62 lab=p15}
C {lab_pin.sym} 1800 280 0 0 {name=l63 lab=VG}
C {lab_pin.sym} 1840 280 0 0 {name=l64 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=MPP17 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l65 lab=p17}
C {lab_pin.sym} 20 470 0 0 {name=l66 lab=p16}
C {lab_pin.sym} -20 500 0 0 {name=l67 lab=VG}
C {lab_pin.sym} 20 500 0 0 {name=l68 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 500 0 0 {name=MPP18 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l69 lab=p18}
C {lab_pin.sym} 280 470 0 0 {name=l70 lab=p17}
C {lab_pin.sym} 240 500 0 0 {name=l71 lab=VG}
C {lab_pin.sym} 280 500 0 0 {name=l72 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 500 0 0 {name=MPP19 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 530 0 0 {name=l73 lab=p19}
C {lab_pin.sym} 540 470 0 0 {name=l74 lab=p18}
C {lab_pin.sym} 500 500 0 0 {name=l75 lab=VG}
C {lab_pin.sym} 540 500 0 0 {name=l76 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 500 0 0 {name=MPP20 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 530 0 0 {name=l77 lab=p20}
C {lab_pin.sym} 800 470 0 0 {name=l78 lab=p19}
C {lab_pin.sym} 760 500 0 0 {name=l79 lab=VG}
C {lab_pin.sym} 800 500 0 0 {name=l80 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 500 0 0 {name=MPP21 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 530 0 0 {name=l81 lab=p21}
C {lab_pin.sym} 1060 470 0 0 {name=l82 lab=p20}
C {lab_pin.sym} 1020 500 0 0 {name=l83 lab=VG}
C {lab_pin.sym} 1060 500 0 0 {name=l84 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 500 0 0 {name=MPP22 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 530 0 0 {name=l85 lab=NG}
C {lab_pin.sym} 1320 470 0 0 {name=l86 lab=p21}
C {lab_pin.sym} 1280 500 0 0 {name=l87 lab=VG}
C {lab_pin.sym} 1320 500 0 0 {name=l88 lab=VBAT}
T {PNP bias, PTAT share and VBE/R sink into VU} 0 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 820 0 0 {name=MNQ L=10 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l89 lab=NG}
C {lab_pin.sym} 20 850 0 0 {name=l90 lab=E}
C {lab_pin.sym} -20 820 0 0 {name=l91 lab=NG}
C {lab_pin.sym} 20 820 0 0 {name=l92 lab=VSS}
T {level shift, weak inversion} -20 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 820 0 0 {name=MNS L=10 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 790 0 0 {name=l93 lab=VU}
C {lab_pin.sym} 280 850 0 0 {name=l94 lab=E}
C {lab_pin.sym} 240 820 0 0 {name=l95 lab=NG}
C {lab_pin.sym} 280 820 0 0 {name=l96 lab=VSS}
T {copy of MNQ, PTAT share} 240 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 820 0 0 {name=MNX L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 790 0 0 {name=l97 lab=VU}
C {lab_pin.sym} 540 850 0 0 {name=l98 lab=X}
C {lab_pin.sym} 500 820 0 0 {name=l99 lab=NG}
C {lab_pin.sym} 540 820 0 0 {name=l100 lab=VSS}
T {wide and short, X sits about 0.2 V above VBE so that R stays short} 500 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 780 820 0 0 {name=QC model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 800 790 0 0 {name=l101 lab=E}
C {lab_pin.sym} 760 820 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 800 850 0 0 {name=l103 lab=VSS}
T {carries both PTAT currents} 760 865 0 0 0.15 0.15 {}
T {R, 12 long units in series, about 471 Mohm, sets the CTAT share; w 0.35 um keeps the substrate capacitance small, so the reference settles within a millisecond} 0 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1140 0 0 {name=R1 L=5324 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1110 0 0 {name=l104 lab=X}
C {lab_pin.sym} 0 1170 0 0 {name=l105 lab=r1}
C {lab_pin.sym} -20 1140 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 1140 0 0 {name=R2 L=5324 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 1110 0 0 {name=l107 lab=r1}
C {lab_pin.sym} 260 1170 0 0 {name=l108 lab=r2}
C {lab_pin.sym} 240 1140 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 1140 0 0 {name=R3 L=5324 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1110 0 0 {name=l110 lab=r2}
C {lab_pin.sym} 520 1170 0 0 {name=l111 lab=r3}
C {lab_pin.sym} 500 1140 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1140 0 0 {name=R4 L=5324 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 1110 0 0 {name=l113 lab=r3}
C {lab_pin.sym} 780 1170 0 0 {name=l114 lab=r4}
C {lab_pin.sym} 760 1140 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1140 0 0 {name=R5 L=5324 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1110 0 0 {name=l116 lab=r4}
C {lab_pin.sym} 1040 1170 0 0 {name=l117 lab=r5}
C {lab_pin.sym} 1020 1140 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 1140 0 0 {name=R6 L=5324 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1110 0 0 {name=l119 lab=r5}
C {lab_pin.sym} 1300 1170 0 0 {name=l120 lab=r6}
C {lab_pin.sym} 1280 1140 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1360 0 0 {name=R7 L=5324 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1330 0 0 {name=l122 lab=r6}
C {lab_pin.sym} 0 1390 0 0 {name=l123 lab=r7}
C {lab_pin.sym} -20 1360 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 1360 0 0 {name=R8 L=5324 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 1330 0 0 {name=l125 lab=r7}
C {lab_pin.sym} 260 1390 0 0 {name=l126 lab=r8}
C {lab_pin.sym} 240 1360 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 1360 0 0 {name=R9 L=5324 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1330 0 0 {name=l128 lab=r8}
C {lab_pin.sym} 520 1390 0 0 {name=l129 lab=r9}
C {lab_pin.sym} 500 1360 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1360 0 0 {name=R10 L=5324 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 1330 0 0 {name=l131 lab=r9}
C {lab_pin.sym} 780 1390 0 0 {name=l132 lab=r10}
C {lab_pin.sym} 760 1360 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1360 0 0 {name=R11 L=5324 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1330 0 0 {name=l134 lab=r10}
C {lab_pin.sym} 1040 1390 0 0 {name=l135 lab=r11}
C {lab_pin.sym} 1020 1360 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 1360 0 0 {name=R12 L=5324 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1330 0 0 {name=l137 lab=r11}
C {lab_pin.sym} 1300 1390 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1280 1360 0 0 {name=l139 lab=VSS}
T {unit reference diode} 0 1520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1680 0 0 {name=MPR1 L=2 W=1000 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1710 0 0 {name=l140 lab=VU}
C {lab_pin.sym} 20 1650 0 0 {name=l141 lab=VBAT}
C {lab_pin.sym} -20 1680 0 0 {name=l142 lab=VU}
C {lab_pin.sym} 20 1680 0 0 {name=l143 lab=VBAT}
T {99 unit fingers in all, about 2.9 nA, a bin ends at 1000 um} -20 1725 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1680 0 0 {name=MPR2 L=2 W=980 nf=49 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1710 0 0 {name=l144 lab=VU}
C {lab_pin.sym} 280 1650 0 0 {name=l145 lab=VBAT}
C {lab_pin.sym} 240 1680 0 0 {name=l146 lab=VU}
C {lab_pin.sym} 280 1680 0 0 {name=l147 lab=VBAT}
T {complements of the code lines} 0 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2000 0 0 {name=MPD0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l148 lab=D0B}
C {lab_pin.sym} 20 1970 0 0 {name=l149 lab=VBAT}
C {lab_pin.sym} -20 2000 0 0 {name=l150 lab=D0}
C {lab_pin.sym} 20 2000 0 0 {name=l151 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 2000 0 0 {name=MND0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1970 0 0 {name=l152 lab=D0B}
C {lab_pin.sym} 280 2030 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 240 2000 0 0 {name=l154 lab=D0}
C {lab_pin.sym} 280 2000 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2000 0 0 {name=MPD1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2030 0 0 {name=l156 lab=D1B}
C {lab_pin.sym} 540 1970 0 0 {name=l157 lab=VBAT}
C {lab_pin.sym} 500 2000 0 0 {name=l158 lab=D1}
C {lab_pin.sym} 540 2000 0 0 {name=l159 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 2000 0 0 {name=MND1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1970 0 0 {name=l160 lab=D1B}
C {lab_pin.sym} 800 2030 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 760 2000 0 0 {name=l162 lab=D1}
C {lab_pin.sym} 800 2000 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 2000 0 0 {name=MPD2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 2030 0 0 {name=l164 lab=D2B}
C {lab_pin.sym} 1060 1970 0 0 {name=l165 lab=VBAT}
C {lab_pin.sym} 1020 2000 0 0 {name=l166 lab=D2}
C {lab_pin.sym} 1060 2000 0 0 {name=l167 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 2000 0 0 {name=MND2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 0 {name=l168 lab=D2B}
C {lab_pin.sym} 1320 2030 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1280 2000 0 0 {name=l170 lab=D2}
C {lab_pin.sym} 1320 2000 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 2000 0 0 {name=MPD3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 2030 0 0 {name=l172 lab=D3B}
C {lab_pin.sym} 1580 1970 0 0 {name=l173 lab=VBAT}
C {lab_pin.sym} 1540 2000 0 0 {name=l174 lab=D3}
C {lab_pin.sym} 1580 2000 0 0 {name=l175 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 2000 0 0 {name=MND3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 1970 0 0 {name=l176 lab=D3B}
C {lab_pin.sym} 1840 2030 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1800 2000 0 0 {name=l178 lab=D3}
C {lab_pin.sym} 1840 2000 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2220 0 0 {name=MPD4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2250 0 0 {name=l180 lab=D4B}
C {lab_pin.sym} 20 2190 0 0 {name=l181 lab=VBAT}
C {lab_pin.sym} -20 2220 0 0 {name=l182 lab=D4}
C {lab_pin.sym} 20 2220 0 0 {name=l183 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 2220 0 0 {name=MND4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2190 0 0 {name=l184 lab=D4B}
C {lab_pin.sym} 280 2250 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 240 2220 0 0 {name=l186 lab=D4}
C {lab_pin.sym} 280 2220 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2220 0 0 {name=MPD5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2250 0 0 {name=l188 lab=D5B}
C {lab_pin.sym} 540 2190 0 0 {name=l189 lab=VBAT}
C {lab_pin.sym} 500 2220 0 0 {name=l190 lab=D5}
C {lab_pin.sym} 540 2220 0 0 {name=l191 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 2220 0 0 {name=MND5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 2190 0 0 {name=l192 lab=D5B}
C {lab_pin.sym} 800 2250 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 760 2220 0 0 {name=l194 lab=D5}
C {lab_pin.sym} 800 2220 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 2220 0 0 {name=MPHALF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 2250 0 0 {name=l196 lab=HALFB}
C {lab_pin.sym} 1060 2190 0 0 {name=l197 lab=VBAT}
C {lab_pin.sym} 1020 2220 0 0 {name=l198 lab=HALF}
C {lab_pin.sym} 1060 2220 0 0 {name=l199 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 2220 0 0 {name=MNHALF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 2190 0 0 {name=l200 lab=HALFB}
C {lab_pin.sym} 1320 2250 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 1280 2220 0 0 {name=l202 lab=HALF}
C {lab_pin.sym} 1320 2220 0 0 {name=l203 lab=VSS}
T {minimum-size VBAT inverters, no static current with full-swing lines} 0 2280 0 0 0.15 0.15 {}
T {bits, 2^k unit fingers each, and their steering pairs} 0 2380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2540 0 0 {name=MU0 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l204 lab=C0}
C {lab_pin.sym} 20 2510 0 0 {name=l205 lab=VBAT}
C {lab_pin.sym} -20 2540 0 0 {name=l206 lab=VU}
C {lab_pin.sym} 20 2540 0 0 {name=l207 lab=VBAT}
T {unit finger about 31 pA} -20 2585 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2540 0 0 {name=MC0 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2570 0 0 {name=l208 lab=S0}
C {lab_pin.sym} 280 2510 0 0 {name=l209 lab=C0}
C {lab_pin.sym} 240 2540 0 0 {name=l210 lab=VG}
C {lab_pin.sym} 280 2540 0 0 {name=l211 lab=C0}
T {cascode in its own well, holds every unit drain about 0.9 V below VBAT} 240 2585 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2540 0 0 {name=MSN0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2570 0 0 {name=l212 lab=DN}
C {lab_pin.sym} 540 2510 0 0 {name=l213 lab=S0}
C {lab_pin.sym} 500 2540 0 0 {name=l214 lab=D0B}
C {lab_pin.sym} 540 2540 0 0 {name=l215 lab=S0}
T {switch pair in its own well on the bit node} 500 2585 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2760 0 0 {name=MSP0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2790 0 0 {name=l216 lab=DP}
C {lab_pin.sym} 20 2730 0 0 {name=l217 lab=S0}
C {lab_pin.sym} -20 2760 0 0 {name=l218 lab=D0}
C {lab_pin.sym} 20 2760 0 0 {name=l219 lab=S0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2760 0 0 {name=MU1 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2790 0 0 {name=l220 lab=C1}
C {lab_pin.sym} 280 2730 0 0 {name=l221 lab=VBAT}
C {lab_pin.sym} 240 2760 0 0 {name=l222 lab=VU}
C {lab_pin.sym} 280 2760 0 0 {name=l223 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2760 0 0 {name=MC1 L=0.5 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2790 0 0 {name=l224 lab=S1}
C {lab_pin.sym} 540 2730 0 0 {name=l225 lab=C1}
C {lab_pin.sym} 500 2760 0 0 {name=l226 lab=VG}
C {lab_pin.sym} 540 2760 0 0 {name=l227 lab=C1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2980 0 0 {name=MSN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3010 0 0 {name=l228 lab=DN}
C {lab_pin.sym} 20 2950 0 0 {name=l229 lab=S1}
C {lab_pin.sym} -20 2980 0 0 {name=l230 lab=D1B}
C {lab_pin.sym} 20 2980 0 0 {name=l231 lab=S1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2980 0 0 {name=MSP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 3010 0 0 {name=l232 lab=DP}
C {lab_pin.sym} 280 2950 0 0 {name=l233 lab=S1}
C {lab_pin.sym} 240 2980 0 0 {name=l234 lab=D1}
C {lab_pin.sym} 280 2980 0 0 {name=l235 lab=S1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2980 0 0 {name=MU2 L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 3010 0 0 {name=l236 lab=C2}
C {lab_pin.sym} 540 2950 0 0 {name=l237 lab=VBAT}
C {lab_pin.sym} 500 2980 0 0 {name=l238 lab=VU}
C {lab_pin.sym} 540 2980 0 0 {name=l239 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3200 0 0 {name=MC2 L=0.5 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=l240 lab=S2}
C {lab_pin.sym} 20 3170 0 0 {name=l241 lab=C2}
C {lab_pin.sym} -20 3200 0 0 {name=l242 lab=VG}
C {lab_pin.sym} 20 3200 0 0 {name=l243 lab=C2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 3200 0 0 {name=MSN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 3230 0 0 {name=l244 lab=DN}
C {lab_pin.sym} 280 3170 0 0 {name=l245 lab=S2}
C {lab_pin.sym} 240 3200 0 0 {name=l246 lab=D2B}
C {lab_pin.sym} 280 3200 0 0 {name=l247 lab=S2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3200 0 0 {name=MSP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 3230 0 0 {name=l248 lab=DP}
C {lab_pin.sym} 540 3170 0 0 {name=l249 lab=S2}
C {lab_pin.sym} 500 3200 0 0 {name=l250 lab=D2}
C {lab_pin.sym} 540 3200 0 0 {name=l251 lab=S2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3420 0 0 {name=MU3 L=2 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3450 0 0 {name=l252 lab=C3}
C {lab_pin.sym} 20 3390 0 0 {name=l253 lab=VBAT}
C {lab_pin.sym} -20 3420 0 0 {name=l254 lab=VU}
C {lab_pin.sym} 20 3420 0 0 {name=l255 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 3420 0 0 {name=MC3 L=0.5 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 3450 0 0 {name=l256 lab=S3}
C {lab_pin.sym} 280 3390 0 0 {name=l257 lab=C3}
C {lab_pin.sym} 240 3420 0 0 {name=l258 lab=VG}
C {lab_pin.sym} 280 3420 0 0 {name=l259 lab=C3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3420 0 0 {name=MSN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 3450 0 0 {name=l260 lab=DN}
C {lab_pin.sym} 540 3390 0 0 {name=l261 lab=S3}
C {lab_pin.sym} 500 3420 0 0 {name=l262 lab=D3B}
C {lab_pin.sym} 540 3420 0 0 {name=l263 lab=S3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3640 0 0 {name=MSP3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3670 0 0 {name=l264 lab=DP}
C {lab_pin.sym} 20 3610 0 0 {name=l265 lab=S3}
C {lab_pin.sym} -20 3640 0 0 {name=l266 lab=D3}
C {lab_pin.sym} 20 3640 0 0 {name=l267 lab=S3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 3640 0 0 {name=MU4 L=2 W=320 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 3670 0 0 {name=l268 lab=C4}
C {lab_pin.sym} 280 3610 0 0 {name=l269 lab=VBAT}
C {lab_pin.sym} 240 3640 0 0 {name=l270 lab=VU}
C {lab_pin.sym} 280 3640 0 0 {name=l271 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3640 0 0 {name=MC4 L=0.5 W=320 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 3670 0 0 {name=l272 lab=S4}
C {lab_pin.sym} 540 3610 0 0 {name=l273 lab=C4}
C {lab_pin.sym} 500 3640 0 0 {name=l274 lab=VG}
C {lab_pin.sym} 540 3640 0 0 {name=l275 lab=C4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3860 0 0 {name=MSN4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3890 0 0 {name=l276 lab=DN}
C {lab_pin.sym} 20 3830 0 0 {name=l277 lab=S4}
C {lab_pin.sym} -20 3860 0 0 {name=l278 lab=D4B}
C {lab_pin.sym} 20 3860 0 0 {name=l279 lab=S4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 3860 0 0 {name=MSP4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 3890 0 0 {name=l280 lab=DP}
C {lab_pin.sym} 280 3830 0 0 {name=l281 lab=S4}
C {lab_pin.sym} 240 3860 0 0 {name=l282 lab=D4}
C {lab_pin.sym} 280 3860 0 0 {name=l283 lab=S4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3860 0 0 {name=MU5 L=2 W=640 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 3890 0 0 {name=l284 lab=C5}
C {lab_pin.sym} 540 3830 0 0 {name=l285 lab=VBAT}
C {lab_pin.sym} 500 3860 0 0 {name=l286 lab=VU}
C {lab_pin.sym} 540 3860 0 0 {name=l287 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4080 0 0 {name=MC5 L=0.5 W=640 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4110 0 0 {name=l288 lab=S5}
C {lab_pin.sym} 20 4050 0 0 {name=l289 lab=C5}
C {lab_pin.sym} -20 4080 0 0 {name=l290 lab=VG}
C {lab_pin.sym} 20 4080 0 0 {name=l291 lab=C5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 4080 0 0 {name=MSN5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 4110 0 0 {name=l292 lab=DN}
C {lab_pin.sym} 280 4050 0 0 {name=l293 lab=S5}
C {lab_pin.sym} 240 4080 0 0 {name=l294 lab=D5}
C {lab_pin.sym} 280 4080 0 0 {name=l295 lab=S5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 4080 0 0 {name=MSP5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 4110 0 0 {name=l296 lab=DP}
C {lab_pin.sym} 540 4050 0 0 {name=l297 lab=S5}
C {lab_pin.sym} 500 4080 0 0 {name=l298 lab=D5B}
C {lab_pin.sym} 540 4080 0 0 {name=l299 lab=S5}
T {half units, one steered by HALF and one fixed on DP to centre the range} 0 4240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4400 0 0 {name=MH1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4430 0 0 {name=l300 lab=h1}
C {lab_pin.sym} 20 4370 0 0 {name=l301 lab=VBAT}
C {lab_pin.sym} -20 4400 0 0 {name=l302 lab=VU}
C {lab_pin.sym} 20 4400 0 0 {name=l303 lab=VBAT}
T {two units in series, half a unit} -20 4445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 4400 0 0 {name=MH2 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 4430 0 0 {name=l304 lab=ch}
C {lab_pin.sym} 280 4370 0 0 {name=l305 lab=h1}
C {lab_pin.sym} 240 4400 0 0 {name=l306 lab=VU}
C {lab_pin.sym} 280 4400 0 0 {name=l307 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 4400 0 0 {name=MCH L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 4430 0 0 {name=l308 lab=SH}
C {lab_pin.sym} 540 4370 0 0 {name=l309 lab=ch}
C {lab_pin.sym} 500 4400 0 0 {name=l310 lab=VG}
C {lab_pin.sym} 540 4400 0 0 {name=l311 lab=ch}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 4400 0 0 {name=MSNH L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 4430 0 0 {name=l312 lab=DN}
C {lab_pin.sym} 800 4370 0 0 {name=l313 lab=SH}
C {lab_pin.sym} 760 4400 0 0 {name=l314 lab=HALF}
C {lab_pin.sym} 800 4400 0 0 {name=l315 lab=SH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4620 0 0 {name=MSPH L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4650 0 0 {name=l316 lab=DP}
C {lab_pin.sym} 20 4590 0 0 {name=l317 lab=SH}
C {lab_pin.sym} -20 4620 0 0 {name=l318 lab=HALFB}
C {lab_pin.sym} 20 4620 0 0 {name=l319 lab=SH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 4620 0 0 {name=MF1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 4650 0 0 {name=l320 lab=f1}
C {lab_pin.sym} 280 4590 0 0 {name=l321 lab=VBAT}
C {lab_pin.sym} 240 4620 0 0 {name=l322 lab=VU}
C {lab_pin.sym} 280 4620 0 0 {name=l323 lab=VBAT}
T {fixed half unit} 240 4665 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 4620 0 0 {name=MF2 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 4650 0 0 {name=l324 lab=DP}
C {lab_pin.sym} 540 4590 0 0 {name=l325 lab=f1}
C {lab_pin.sym} 500 4620 0 0 {name=l326 lab=VU}
C {lab_pin.sym} 540 4620 0 0 {name=l327 lab=VBAT}
