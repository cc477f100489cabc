v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=DP}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=DN}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=OUT}
T {DP copy sinks from OUT, DN copy goes through the PMOS mirror and sources into OUT, so OUT rises with INP} 0 -700 0 0 0.25 0.25 {}
T {DP load diode and its copy to OUT} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MNP1 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=DP}
C {lab_pin.sym} 20 90 0 0 {name=l2 lab=mnp1}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=DP}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=VSS}
T {stack of 5 of W 0.7 L 20; L 100 sets the loads' share of the offset, W 0.7 keeps DP and DN fast enough for a code step to settle while CLK is high} -20 105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 60 0 0 {name=MNP2 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=mnp1}
C {lab_pin.sym} 280 90 0 0 {name=l6 lab=mnp2}
C {lab_pin.sym} 240 60 0 0 {name=l7 lab=DP}
C {lab_pin.sym} 280 60 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 60 0 0 {name=MNP3 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=mnp2}
C {lab_pin.sym} 540 90 0 0 {name=l10 lab=mnp3}
C {lab_pin.sym} 500 60 0 0 {name=l11 lab=DP}
C {lab_pin.sym} 540 60 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 60 0 0 {name=MNP4 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=mnp3}
C {lab_pin.sym} 800 90 0 0 {name=l14 lab=mnp4}
C {lab_pin.sym} 760 60 0 0 {name=l15 lab=DP}
C {lab_pin.sym} 800 60 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 60 0 0 {name=MNP5 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=mnp4}
C {lab_pin.sym} 1060 90 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1020 60 0 0 {name=l19 lab=DP}
C {lab_pin.sym} 1060 60 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MNO1 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 20 470 0 0 {name=l22 lab=mno1}
C {lab_pin.sym} -20 440 0 0 {name=l23 lab=DP}
C {lab_pin.sym} 20 440 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 440 0 0 {name=MNO2 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l25 lab=mno1}
C {lab_pin.sym} 280 470 0 0 {name=l26 lab=mno2}
C {lab_pin.sym} 240 440 0 0 {name=l27 lab=DP}
C {lab_pin.sym} 280 440 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 440 0 0 {name=MNO3 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l29 lab=mno2}
C {lab_pin.sym} 540 470 0 0 {name=l30 lab=mno3}
C {lab_pin.sym} 500 440 0 0 {name=l31 lab=DP}
C {lab_pin.sym} 540 440 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 440 0 0 {name=MNO4 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l33 lab=mno3}
C {lab_pin.sym} 800 470 0 0 {name=l34 lab=mno4}
C {lab_pin.sym} 760 440 0 0 {name=l35 lab=DP}
C {lab_pin.sym} 800 440 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 440 0 0 {name=MNO5 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l37 lab=mno4}
C {lab_pin.sym} 1060 470 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1020 440 0 0 {name=l39 lab=DP}
C {lab_pin.sym} 1060 440 0 0 {name=l40 lab=VSS}
T {DN load diode and its copy to the PMOS mirror} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 880 0 0 {name=MND1 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l41 lab=DN}
C {lab_pin.sym} 20 910 0 0 {name=l42 lab=mnd1}
C {lab_pin.sym} -20 880 0 0 {name=l43 lab=DN}
C {lab_pin.sym} 20 880 0 0 {name=l44 lab=VSS}
T {stack of 5 of W 0.7 L 20; L 100 sets the loads' share of the offset, W 0.7 keeps DP and DN fast enough for a code step to settle while CLK is high} -20 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 880 0 0 {name=MND2 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l45 lab=mnd1}
C {lab_pin.sym} 280 910 0 0 {name=l46 lab=mnd2}
C {lab_pin.sym} 240 880 0 0 {name=l47 lab=DN}
C {lab_pin.sym} 280 880 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 880 0 0 {name=MND3 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l49 lab=mnd2}
C {lab_pin.sym} 540 910 0 0 {name=l50 lab=mnd3}
C {lab_pin.sym} 500 880 0 0 {name=l51 lab=DN}
C {lab_pin.sym} 540 880 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 880 0 0 {name=MND4 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 850 0 0 {name=l53 lab=mnd3}
C {lab_pin.sym} 800 910 0 0 {name=l54 lab=mnd4}
C {lab_pin.sym} 760 880 0 0 {name=l55 lab=DN}
C {lab_pin.sym} 800 880 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 880 0 0 {name=MND5 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l57 lab=mnd4}
C {lab_pin.sym} 1060 910 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1020 880 0 0 {name=l59 lab=DN}
C {lab_pin.sym} 1060 880 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1260 0 0 {name=MNM1 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l61 lab=PM}
C {lab_pin.sym} 20 1290 0 0 {name=l62 lab=mnm1}
C {lab_pin.sym} -20 1260 0 0 {name=l63 lab=DN}
C {lab_pin.sym} 20 1260 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1260 0 0 {name=MNM2 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1230 0 0 {name=l65 lab=mnm1}
C {lab_pin.sym} 280 1290 0 0 {name=l66 lab=mnm2}
C {lab_pin.sym} 240 1260 0 0 {name=l67 lab=DN}
C {lab_pin.sym} 280 1260 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1260 0 0 {name=MNM3 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l69 lab=mnm2}
C {lab_pin.sym} 540 1290 0 0 {name=l70 lab=mnm3}
C {lab_pin.sym} 500 1260 0 0 {name=l71 lab=DN}
C {lab_pin.sym} 540 1260 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1260 0 0 {name=MNM4 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1230 0 0 {name=l73 lab=mnm3}
C {lab_pin.sym} 800 1290 0 0 {name=l74 lab=mnm4}
C {lab_pin.sym} 760 1260 0 0 {name=l75 lab=DN}
C {lab_pin.sym} 800 1260 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1260 0 0 {name=MNM5 L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l77 lab=mnm4}
C {lab_pin.sym} 1060 1290 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1020 1260 0 0 {name=l79 lab=DN}
C {lab_pin.sym} 1060 1260 0 0 {name=l80 lab=VSS}
T {PMOS mirror to OUT} 0 1540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1700 0 0 {name=MPM1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l81 lab=mpm1}
C {lab_pin.sym} 20 1670 0 0 {name=l82 lab=VBAT}
C {lab_pin.sym} -20 1700 0 0 {name=l83 lab=PM}
C {lab_pin.sym} 20 1700 0 0 {name=l84 lab=VBAT}
T {stack of 5 of W 0.5 L 20; PM is the slower node on the DN path, so its gate area stays small} -20 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1700 0 0 {name=MPM2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1730 0 0 {name=l85 lab=mpm2}
C {lab_pin.sym} 280 1670 0 0 {name=l86 lab=mpm1}
C {lab_pin.sym} 240 1700 0 0 {name=l87 lab=PM}
C {lab_pin.sym} 280 1700 0 0 {name=l88 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1700 0 0 {name=MPM3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1730 0 0 {name=l89 lab=mpm3}
C {lab_pin.sym} 540 1670 0 0 {name=l90 lab=mpm2}
C {lab_pin.sym} 500 1700 0 0 {name=l91 lab=PM}
C {lab_pin.sym} 540 1700 0 0 {name=l92 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1700 0 0 {name=MPM4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1730 0 0 {name=l93 lab=mpm4}
C {lab_pin.sym} 800 1670 0 0 {name=l94 lab=mpm3}
C {lab_pin.sym} 760 1700 0 0 {name=l95 lab=PM}
C {lab_pin.sym} 800 1700 0 0 {name=l96 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1700 0 0 {name=MPM5 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 0 {name=l97 lab=PM}
C {lab_pin.sym} 1060 1670 0 0 {name=l98 lab=mpm4}
C {lab_pin.sym} 1020 1700 0 0 {name=l99 lab=PM}
C {lab_pin.sym} 1060 1700 0 0 {name=l100 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2080 0 0 {name=MPO1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l101 lab=mpo1}
C {lab_pin.sym} 20 2050 0 0 {name=l102 lab=VBAT}
C {lab_pin.sym} -20 2080 0 0 {name=l103 lab=PM}
C {lab_pin.sym} 20 2080 0 0 {name=l104 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2080 0 0 {name=MPO2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2110 0 0 {name=l105 lab=mpo2}
C {lab_pin.sym} 280 2050 0 0 {name=l106 lab=mpo1}
C {lab_pin.sym} 240 2080 0 0 {name=l107 lab=PM}
C {lab_pin.sym} 280 2080 0 0 {name=l108 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2080 0 0 {name=MPO3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2110 0 0 {name=l109 lab=mpo3}
C {lab_pin.sym} 540 2050 0 0 {name=l110 lab=mpo2}
C {lab_pin.sym} 500 2080 0 0 {name=l111 lab=PM}
C {lab_pin.sym} 540 2080 0 0 {name=l112 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 2080 0 0 {name=MPO4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 2110 0 0 {name=l113 lab=mpo4}
C {lab_pin.sym} 800 2050 0 0 {name=l114 lab=mpo3}
C {lab_pin.sym} 760 2080 0 0 {name=l115 lab=PM}
C {lab_pin.sym} 800 2080 0 0 {name=l116 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 2080 0 0 {name=MPO5 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 2110 0 0 {name=l117 lab=OUT}
C {lab_pin.sym} 1060 2050 0 0 {name=l118 lab=mpo4}
C {lab_pin.sym} 1020 2080 0 0 {name=l119 lab=PM}
C {lab_pin.sym} 1060 2080 0 0 {name=l120 lab=VBAT}
T {DP clamp, off while OUT sits near VG} 0 2360 0 0 0.3 0.3 {}
T {with OUT low it drains DP, so the DP copy sinks less and OUT climbs out of the high-current state; a DN clamp would starve the pull-up} 0 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2520 0 0 {name=MKP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2550 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 20 2490 0 0 {name=l122 lab=DP}
C {lab_pin.sym} -20 2520 0 0 {name=l123 lab=OUT}
C {lab_pin.sym} 20 2520 0 0 {name=l124 lab=DP}
T {small gate on OUT, body on its source so the junction leaks nothing into DP} -20 2565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2520 0 0 {name=MKN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2550 0 0 {name=l125 lab=DN}
C {lab_pin.sym} 280 2490 0 0 {name=l126 lab=DN}
C {lab_pin.sym} 240 2520 0 0 {name=l127 lab=OUT}
C {lab_pin.sym} 280 2520 0 0 {name=l128 lab=DN}
T {gate load only, so OUT keeps the two gates that CREF copies} 240 2565 0 0 0.15 0.15 {}
T {estimated wire loads} 0 2640 0 0 0.3 0.3 {}
C {capa.sym} 0 2800 0 0 {name=CwDP value=10f}
C {lab_pin.sym} 0 2770 0 0 {name=l129 lab=DP}
C {lab_pin.sym} 0 2830 0 0 {name=l130 lab=VSS}
C {capa.sym} 200 2800 0 0 {name=CwDN value=10f}
C {lab_pin.sym} 200 2770 0 0 {name=l131 lab=DN}
C {lab_pin.sym} 200 2830 0 0 {name=l132 lab=VSS}
C {capa.sym} 400 2800 0 0 {name=CwPM value=10f}
C {lab_pin.sym} 400 2770 0 0 {name=l133 lab=PM}
C {lab_pin.sym} 400 2830 0 0 {name=l134 lab=VSS}
