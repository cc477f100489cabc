v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=CLK}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=INP}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=INN}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=DEC}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=RDY}
T {StrongARM latch strobed by CLK and reset once decided, no static current} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=M1 L=1.2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l1 lab=P}
C {lab_pin.sym} 20 990 0 0 {name=l2 lab=TAIL}
C {lab_pin.sym} -20 960 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 960 0 0 {name=l4 lab=VSS}
T {W L of 24 um2 each for about 3 mV offset sigma, about 25 fF into each input in reset} 50 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 960 0 0 {name=M2 L=1.2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 820 990 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 780 960 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 820 960 0 0 {name=l8 lab=VSS}
T {tail of about 1 uA from four long devices in series, so the pair stays near weak inversion and its channel charge, the kick on the inputs, stays small} 0 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=M0 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 420 1230 0 0 {name=l10 lab=T1}
C {lab_pin.sym} 380 1200 0 0 {name=l11 lab=STR}
C {lab_pin.sym} 420 1200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1440 0 0 {name=M0b L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1410 0 0 {name=l13 lab=T1}
C {lab_pin.sym} 420 1470 0 0 {name=l14 lab=T2}
C {lab_pin.sym} 380 1440 0 0 {name=l15 lab=STR}
C {lab_pin.sym} 420 1440 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1680 0 0 {name=M0c L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1650 0 0 {name=l17 lab=T2}
C {lab_pin.sym} 420 1710 0 0 {name=l18 lab=T3}
C {lab_pin.sym} 380 1680 0 0 {name=l19 lab=STR}
C {lab_pin.sym} 420 1680 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1920 0 0 {name=M0d L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1890 0 0 {name=l21 lab=T3}
C {lab_pin.sym} 420 1950 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 380 1920 0 0 {name=l23 lab=STR}
C {lab_pin.sym} 420 1920 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l25 lab=ON}
C {lab_pin.sym} 20 750 0 0 {name=l26 lab=P}
C {lab_pin.sym} -20 720 0 0 {name=l27 lab=OP}
C {lab_pin.sym} 20 720 0 0 {name=l28 lab=VSS}
T {NMOS latch} 50 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 720 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l29 lab=OP}
C {lab_pin.sym} 820 750 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 780 720 0 0 {name=l31 lab=ON}
C {lab_pin.sym} 820 720 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l33 lab=ON}
C {lab_pin.sym} 20 450 0 0 {name=l34 lab=VBAT}
C {lab_pin.sym} -20 480 0 0 {name=l35 lab=OP}
C {lab_pin.sym} 20 480 0 0 {name=l36 lab=VBAT}
T {PMOS latch} 50 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 480 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 510 0 0 {name=l37 lab=OP}
C {lab_pin.sym} 820 450 0 0 {name=l38 lab=VBAT}
C {lab_pin.sym} 780 480 0 0 {name=l39 lab=ON}
C {lab_pin.sym} 820 480 0 0 {name=l40 lab=VBAT}
T {no precharge on P and Q, they reset through M3 and M4 to a threshold below VBAT, which shortens the drain swing that kicks the inputs} 0 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l41 lab=ON}
C {lab_pin.sym} 20 210 0 0 {name=l42 lab=VBAT}
C {lab_pin.sym} -20 240 0 0 {name=l43 lab=STR}
C {lab_pin.sym} 20 240 0 0 {name=l44 lab=VBAT}
T {reset of the outputs} 50 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 240 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l45 lab=OP}
C {lab_pin.sym} 820 210 0 0 {name=l46 lab=VBAT}
C {lab_pin.sym} 780 240 0 0 {name=l47 lab=STR}
C {lab_pin.sym} 820 240 0 0 {name=l48 lab=VBAT}
T {inverters skewed low, ONB and OPB rise only once an output is well below the common droop of the latch} 1600 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=M11 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l49 lab=ONB}
C {lab_pin.sym} 1620 -30 0 0 {name=l50 lab=VBAT}
C {lab_pin.sym} 1580 0 0 0 {name=l51 lab=ON}
C {lab_pin.sym} 1620 0 0 0 {name=l52 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 240 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l53 lab=ONB}
C {lab_pin.sym} 1620 270 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1580 240 0 0 {name=l55 lab=ON}
C {lab_pin.sym} 1620 240 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M13 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l57 lab=OPB}
C {lab_pin.sym} 2020 -30 0 0 {name=l58 lab=VBAT}
C {lab_pin.sym} 1980 0 0 0 {name=l59 lab=OP}
C {lab_pin.sym} 2020 0 0 0 {name=l60 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 240 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 210 0 0 {name=l61 lab=OPB}
C {lab_pin.sym} 2020 270 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1980 240 0 0 {name=l63 lab=OP}
C {lab_pin.sym} 2020 240 0 0 {name=l64 lab=VSS}
T {snap the falling output once past the inverter, only while strobed, the tail alone slews it slowly} 2400 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 960 0 0 {name=M59 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l65 lab=ON}
C {lab_pin.sym} 2420 990 0 0 {name=l66 lab=SN1}
C {lab_pin.sym} 2380 960 0 0 {name=l67 lab=ONB}
C {lab_pin.sym} 2420 960 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1200 0 0 {name=M61 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l69 lab=SN1}
C {lab_pin.sym} 2420 1230 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 2380 1200 0 0 {name=l71 lab=STR}
C {lab_pin.sym} 2420 1200 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 960 0 0 {name=M60 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 930 0 0 {name=l73 lab=OP}
C {lab_pin.sym} 2820 990 0 0 {name=l74 lab=SN2}
C {lab_pin.sym} 2780 960 0 0 {name=l75 lab=OPB}
C {lab_pin.sym} 2820 960 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1200 0 0 {name=M62 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l77 lab=SN2}
C {lab_pin.sym} 2820 1230 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 2780 1200 0 0 {name=l79 lab=STR}
C {lab_pin.sym} 2820 1200 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 480 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l81 lab=RU}
C {lab_pin.sym} 1620 450 0 0 {name=l82 lab=VBAT}
C {lab_pin.sym} 1580 480 0 0 {name=l83 lab=ONB}
C {lab_pin.sym} 1620 480 0 0 {name=l84 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 720 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l85 lab=RB}
C {lab_pin.sym} 1620 690 0 0 {name=l86 lab=RU}
C {lab_pin.sym} 1580 720 0 0 {name=l87 lab=OPB}
C {lab_pin.sym} 1620 720 0 0 {name=l88 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 960 0 0 {name=M19 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l89 lab=RB}
C {lab_pin.sym} 1620 990 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1580 960 0 0 {name=l91 lab=ONB}
C {lab_pin.sym} 1620 960 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 960 0 0 {name=M21 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l93 lab=RB}
C {lab_pin.sym} 2020 990 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1980 960 0 0 {name=l95 lab=OPB}
C {lab_pin.sym} 2020 960 0 0 {name=l96 lab=VSS}
T {the latch resets as soon as it has decided, so its kick lands while OUT and CREF are still being equalized and not at the start of integration} 1600 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1920 0 0 {name=M35 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 0 {name=l97 lab=DONE}
C {lab_pin.sym} 1620 1890 0 0 {name=l98 lab=VBAT}
C {lab_pin.sym} 1580 1920 0 0 {name=l99 lab=RB}
C {lab_pin.sym} 1620 1920 0 0 {name=l100 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1920 0 0 {name=M36 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1950 0 0 {name=l101 lab=DONE}
C {lab_pin.sym} 2020 1890 0 0 {name=l102 lab=VBAT}
C {lab_pin.sym} 1980 1920 0 0 {name=l103 lab=DONEB}
C {lab_pin.sym} 2020 1920 0 0 {name=l104 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2160 0 0 {name=M37 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 0 {name=l105 lab=DONE}
C {lab_pin.sym} 1620 2190 0 0 {name=l106 lab=DA}
C {lab_pin.sym} 1580 2160 0 0 {name=l107 lab=RB}
C {lab_pin.sym} 1620 2160 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2160 0 0 {name=M38 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2130 0 0 {name=l109 lab=DA}
C {lab_pin.sym} 2020 2190 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1980 2160 0 0 {name=l111 lab=DONEB}
C {lab_pin.sym} 2020 2160 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2400 0 0 {name=M39 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 0 {name=l113 lab=DONEB}
C {lab_pin.sym} 1620 2370 0 0 {name=l114 lab=VBAT}
C {lab_pin.sym} 1580 2400 0 0 {name=l115 lab=CLK}
C {lab_pin.sym} 1620 2400 0 0 {name=l116 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2400 0 0 {name=M40 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 0 {name=l117 lab=DONEB}
C {lab_pin.sym} 2020 2370 0 0 {name=l118 lab=VBAT}
C {lab_pin.sym} 1980 2400 0 0 {name=l119 lab=DONE}
C {lab_pin.sym} 2020 2400 0 0 {name=l120 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2640 0 0 {name=M41 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2610 0 0 {name=l121 lab=DONEB}
C {lab_pin.sym} 1620 2670 0 0 {name=l122 lab=DB}
C {lab_pin.sym} 1580 2640 0 0 {name=l123 lab=CLK}
C {lab_pin.sym} 1620 2640 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2640 0 0 {name=M42 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2610 0 0 {name=l125 lab=DB}
C {lab_pin.sym} 2020 2670 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1980 2640 0 0 {name=l127 lab=DONE}
C {lab_pin.sym} 2020 2640 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1920 0 0 {name=M43 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1950 0 0 {name=l129 lab=STRB}
C {lab_pin.sym} 2420 1890 0 0 {name=l130 lab=VBAT}
C {lab_pin.sym} 2380 1920 0 0 {name=l131 lab=CLK}
C {lab_pin.sym} 2420 1920 0 0 {name=l132 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1920 0 0 {name=M44 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1950 0 0 {name=l133 lab=STRB}
C {lab_pin.sym} 2820 1890 0 0 {name=l134 lab=VBAT}
C {lab_pin.sym} 2780 1920 0 0 {name=l135 lab=DONEB}
C {lab_pin.sym} 2820 1920 0 0 {name=l136 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 2160 0 0 {name=M45 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 2130 0 0 {name=l137 lab=STRB}
C {lab_pin.sym} 2420 2190 0 0 {name=l138 lab=DC}
C {lab_pin.sym} 2380 2160 0 0 {name=l139 lab=CLK}
C {lab_pin.sym} 2420 2160 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 2160 0 0 {name=M46 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 2130 0 0 {name=l141 lab=DC}
C {lab_pin.sym} 2820 2190 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 2780 2160 0 0 {name=l143 lab=DONEB}
C {lab_pin.sym} 2820 2160 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 2400 0 0 {name=M47 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 2430 0 0 {name=l145 lab=STR}
C {lab_pin.sym} 2420 2370 0 0 {name=l146 lab=VBAT}
C {lab_pin.sym} 2380 2400 0 0 {name=l147 lab=STRB}
C {lab_pin.sym} 2420 2400 0 0 {name=l148 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 2640 0 0 {name=M48 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 2610 0 0 {name=l149 lab=STR}
C {lab_pin.sym} 2420 2670 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 2380 2640 0 0 {name=l151 lab=STRB}
C {lab_pin.sym} 2420 2640 0 0 {name=l152 lab=VSS}
T {weak pull-downs into gate loads delay the rise of RDY behind DEC, the fall stays fast} 3200 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 2400 0 0 {name=M25 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 2430 0 0 {name=l153 lab=RD}
C {lab_pin.sym} 2820 2370 0 0 {name=l154 lab=VBAT}
C {lab_pin.sym} 2780 2400 0 0 {name=l155 lab=DONE}
C {lab_pin.sym} 2820 2400 0 0 {name=l156 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 2640 0 0 {name=M26 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 2610 0 0 {name=l157 lab=RD}
C {lab_pin.sym} 2820 2670 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 2780 2640 0 0 {name=l159 lab=DONE}
C {lab_pin.sym} 2820 2640 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 1440 0 0 {name=M55 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1470 0 0 {name=l161 lab=RE}
C {lab_pin.sym} 3220 1410 0 0 {name=l162 lab=VBAT}
C {lab_pin.sym} 3180 1440 0 0 {name=l163 lab=RD}
C {lab_pin.sym} 3220 1440 0 0 {name=l164 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 1680 0 0 {name=M56 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1650 0 0 {name=l165 lab=RE}
C {lab_pin.sym} 3220 1710 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 3180 1680 0 0 {name=l167 lab=RD}
C {lab_pin.sym} 3220 1680 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 1440 0 0 {name=M57 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 1470 0 0 {name=l169 lab=RF}
C {lab_pin.sym} 3620 1410 0 0 {name=l170 lab=VBAT}
C {lab_pin.sym} 3580 1440 0 0 {name=l171 lab=RE}
C {lab_pin.sym} 3620 1440 0 0 {name=l172 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 1680 0 0 {name=M58 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 1650 0 0 {name=l173 lab=RF}
C {lab_pin.sym} 3620 1710 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 3580 1680 0 0 {name=l175 lab=RE}
C {lab_pin.sym} 3620 1680 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 2400 0 0 {name=M63 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 2370 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 3620 2430 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 3580 2400 0 0 {name=l179 lab=RD}
C {lab_pin.sym} 3620 2400 0 0 {name=l180 lab=VSS}
T {gate load} 3650 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 2640 0 0 {name=M64 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 2610 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 3620 2670 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 3580 2640 0 0 {name=l183 lab=RF}
C {lab_pin.sym} 3620 2640 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 2400 0 0 {name=M49 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 2430 0 0 {name=l185 lab=RDY}
C {lab_pin.sym} 3220 2370 0 0 {name=l186 lab=VBAT}
C {lab_pin.sym} 3180 2400 0 0 {name=l187 lab=RF}
C {lab_pin.sym} 3220 2400 0 0 {name=l188 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 2640 0 0 {name=M50 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 2610 0 0 {name=l189 lab=RDY}
C {lab_pin.sym} 3220 2670 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 3180 2640 0 0 {name=l191 lab=RF}
C {lab_pin.sym} 3220 2640 0 0 {name=l192 lab=VSS}
T {NOR latch holds DEC after the self-reset and clears it while CLK is low, which also fixes its state at power-up} 2400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=M27 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l193 lab=DN1}
C {lab_pin.sym} 2420 -30 0 0 {name=l194 lab=VBAT}
C {lab_pin.sym} 2380 0 0 0 {name=l195 lab=OPB}
C {lab_pin.sym} 2420 0 0 0 {name=l196 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 240 0 0 {name=M28 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l197 lab=DN3}
C {lab_pin.sym} 2420 210 0 0 {name=l198 lab=DN1}
C {lab_pin.sym} 2380 240 0 0 {name=l199 lab=DECB}
C {lab_pin.sym} 2420 240 0 0 {name=l200 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 240 0 0 {name=M51 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l201 lab=DEC}
C {lab_pin.sym} 3220 210 0 0 {name=l202 lab=DN3}
C {lab_pin.sym} 3180 240 0 0 {name=l203 lab=CLKB}
C {lab_pin.sym} 3220 240 0 0 {name=l204 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 480 0 0 {name=M29 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 450 0 0 {name=l205 lab=DEC}
C {lab_pin.sym} 2420 510 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 2380 480 0 0 {name=l207 lab=OPB}
C {lab_pin.sym} 2420 480 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 720 0 0 {name=M30 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 690 0 0 {name=l209 lab=DEC}
C {lab_pin.sym} 2420 750 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 2380 720 0 0 {name=l211 lab=DECB}
C {lab_pin.sym} 2420 720 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 720 0 0 {name=M52 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 690 0 0 {name=l213 lab=DEC}
C {lab_pin.sym} 3220 750 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 3180 720 0 0 {name=l215 lab=CLKB}
C {lab_pin.sym} 3220 720 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=M31 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l217 lab=DN2}
C {lab_pin.sym} 2820 -30 0 0 {name=l218 lab=VBAT}
C {lab_pin.sym} 2780 0 0 0 {name=l219 lab=ONB}
C {lab_pin.sym} 2820 0 0 0 {name=l220 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 240 0 0 {name=M32 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l221 lab=DECB}
C {lab_pin.sym} 2820 210 0 0 {name=l222 lab=DN2}
C {lab_pin.sym} 2780 240 0 0 {name=l223 lab=DEC}
C {lab_pin.sym} 2820 240 0 0 {name=l224 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 480 0 0 {name=M33 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 450 0 0 {name=l225 lab=DECB}
C {lab_pin.sym} 2820 510 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 2780 480 0 0 {name=l227 lab=ONB}
C {lab_pin.sym} 2820 480 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 720 0 0 {name=M34 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 690 0 0 {name=l229 lab=DECB}
C {lab_pin.sym} 2820 750 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 2780 720 0 0 {name=l231 lab=DEC}
C {lab_pin.sym} 2820 720 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 960 0 0 {name=M53 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 990 0 0 {name=l233 lab=CLKB}
C {lab_pin.sym} 3220 930 0 0 {name=l234 lab=VBAT}
C {lab_pin.sym} 3180 960 0 0 {name=l235 lab=CLK}
C {lab_pin.sym} 3220 960 0 0 {name=l236 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 1200 0 0 {name=M54 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 0 {name=l237 lab=CLKB}
C {lab_pin.sym} 3220 1230 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 3180 1200 0 0 {name=l239 lab=CLK}
C {lab_pin.sym} 3220 1200 0 0 {name=l240 lab=VSS}
