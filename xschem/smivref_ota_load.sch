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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MNP1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=DP}
C {lab_pin.sym} 20 90 0 0 {name=l2 lab=mnp1}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=DP}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=VSS}
T {stack of 4, L 80 in all, strong inversion so the load mismatch counts little} -20 105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 60 0 0 {name=MNP2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=mnp1}
C {lab_pin.sym} 280 90 0 0 {name=l6 lab=mnp2}
C {lab_pin.sym} 240 60 0 0 {name=l7 lab=DP}
C {lab_pin.sym} 280 60 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 60 0 0 {name=MNP3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=mnp2}
C {lab_pin.sym} 540 90 0 0 {name=l10 lab=mnp3}
C {lab_pin.sym} 500 60 0 0 {name=l11 lab=DP}
C {lab_pin.sym} 540 60 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 60 0 0 {name=MNP4 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=mnp3}
C {lab_pin.sym} 800 90 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 760 60 0 0 {name=l15 lab=DP}
C {lab_pin.sym} 800 60 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 320 0 0 {name=MNO1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 20 350 0 0 {name=l18 lab=mno1}
C {lab_pin.sym} -20 320 0 0 {name=l19 lab=DP}
C {lab_pin.sym} 20 320 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 320 0 0 {name=MNO2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l21 lab=mno1}
C {lab_pin.sym} 280 350 0 0 {name=l22 lab=mno2}
C {lab_pin.sym} 240 320 0 0 {name=l23 lab=DP}
C {lab_pin.sym} 280 320 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 320 0 0 {name=MNO3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l25 lab=mno2}
C {lab_pin.sym} 540 350 0 0 {name=l26 lab=mno3}
C {lab_pin.sym} 500 320 0 0 {name=l27 lab=DP}
C {lab_pin.sym} 540 320 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 320 0 0 {name=MNO4 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l29 lab=mno3}
C {lab_pin.sym} 800 350 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 760 320 0 0 {name=l31 lab=DP}
C {lab_pin.sym} 800 320 0 0 {name=l32 lab=VSS}
T {DN load diode and its copy to the PMOS mirror} 0 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 640 0 0 {name=MND1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l33 lab=DN}
C {lab_pin.sym} 20 670 0 0 {name=l34 lab=mnd1}
C {lab_pin.sym} -20 640 0 0 {name=l35 lab=DN}
C {lab_pin.sym} 20 640 0 0 {name=l36 lab=VSS}
T {stack of 4, L 80 in all, strong inversion so the load mismatch counts little} -20 685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 640 0 0 {name=MND2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 610 0 0 {name=l37 lab=mnd1}
C {lab_pin.sym} 280 670 0 0 {name=l38 lab=mnd2}
C {lab_pin.sym} 240 640 0 0 {name=l39 lab=DN}
C {lab_pin.sym} 280 640 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 640 0 0 {name=MND3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 610 0 0 {name=l41 lab=mnd2}
C {lab_pin.sym} 540 670 0 0 {name=l42 lab=mnd3}
C {lab_pin.sym} 500 640 0 0 {name=l43 lab=DN}
C {lab_pin.sym} 540 640 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 640 0 0 {name=MND4 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 610 0 0 {name=l45 lab=mnd3}
C {lab_pin.sym} 800 670 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 760 640 0 0 {name=l47 lab=DN}
C {lab_pin.sym} 800 640 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=MNM1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=PM}
C {lab_pin.sym} 20 930 0 0 {name=l50 lab=mnm1}
C {lab_pin.sym} -20 900 0 0 {name=l51 lab=DN}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 900 0 0 {name=MNM2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l53 lab=mnm1}
C {lab_pin.sym} 280 930 0 0 {name=l54 lab=mnm2}
C {lab_pin.sym} 240 900 0 0 {name=l55 lab=DN}
C {lab_pin.sym} 280 900 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 900 0 0 {name=MNM3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l57 lab=mnm2}
C {lab_pin.sym} 540 930 0 0 {name=l58 lab=mnm3}
C {lab_pin.sym} 500 900 0 0 {name=l59 lab=DN}
C {lab_pin.sym} 540 900 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 900 0 0 {name=MNM4 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l61 lab=mnm3}
C {lab_pin.sym} 800 930 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 760 900 0 0 {name=l63 lab=DN}
C {lab_pin.sym} 800 900 0 0 {name=l64 lab=VSS}
T {PMOS mirror to OUT} 0 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1220 0 0 {name=MPM1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l65 lab=mpm1}
C {lab_pin.sym} 20 1190 0 0 {name=l66 lab=VBAT}
C {lab_pin.sym} -20 1220 0 0 {name=l67 lab=PM}
C {lab_pin.sym} 20 1220 0 0 {name=l68 lab=VBAT}
T {stack of 4, L 80 in all, mismatch about 0.5 mV at the input} -20 1265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1220 0 0 {name=MPM2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1250 0 0 {name=l69 lab=mpm2}
C {lab_pin.sym} 280 1190 0 0 {name=l70 lab=mpm1}
C {lab_pin.sym} 240 1220 0 0 {name=l71 lab=PM}
C {lab_pin.sym} 280 1220 0 0 {name=l72 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1220 0 0 {name=MPM3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1250 0 0 {name=l73 lab=mpm3}
C {lab_pin.sym} 540 1190 0 0 {name=l74 lab=mpm2}
C {lab_pin.sym} 500 1220 0 0 {name=l75 lab=PM}
C {lab_pin.sym} 540 1220 0 0 {name=l76 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1220 0 0 {name=MPM4 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1250 0 0 {name=l77 lab=PM}
C {lab_pin.sym} 800 1190 0 0 {name=l78 lab=mpm3}
C {lab_pin.sym} 760 1220 0 0 {name=l79 lab=PM}
C {lab_pin.sym} 800 1220 0 0 {name=l80 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1480 0 0 {name=MPO1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l81 lab=mpo1}
C {lab_pin.sym} 20 1450 0 0 {name=l82 lab=VBAT}
C {lab_pin.sym} -20 1480 0 0 {name=l83 lab=PM}
C {lab_pin.sym} 20 1480 0 0 {name=l84 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1480 0 0 {name=MPO2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1510 0 0 {name=l85 lab=mpo2}
C {lab_pin.sym} 280 1450 0 0 {name=l86 lab=mpo1}
C {lab_pin.sym} 240 1480 0 0 {name=l87 lab=PM}
C {lab_pin.sym} 280 1480 0 0 {name=l88 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1480 0 0 {name=MPO3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1510 0 0 {name=l89 lab=mpo3}
C {lab_pin.sym} 540 1450 0 0 {name=l90 lab=mpo2}
C {lab_pin.sym} 500 1480 0 0 {name=l91 lab=PM}
C {lab_pin.sym} 540 1480 0 0 {name=l92 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1480 0 0 {name=MPO4 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1510 0 0 {name=l93 lab=OUT}
C {lab_pin.sym} 800 1450 0 0 {name=l94 lab=mpo3}
C {lab_pin.sym} 760 1480 0 0 {name=l95 lab=PM}
C {lab_pin.sym} 800 1480 0 0 {name=l96 lab=VBAT}
T {load clamps, off while OUT sits near VG} 0 1800 0 0 0.3 0.3 {}
T {a load node is held within a threshold of OUT, so a large tail current cannot push DP and DN up to the tail and latch the core in a high-current state} 0 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1960 0 0 {name=MKP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1990 0 0 {name=lk1 lab=VSS}
C {lab_pin.sym} 20 1930 0 0 {name=lk2 lab=DP}
C {lab_pin.sym} -20 1960 0 0 {name=lk3 lab=OUT}
C {lab_pin.sym} 20 1960 0 0 {name=lk4 lab=DP}
T {small gate on OUT, body on its source so the junction leaks nothing into DP} -20 2005 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1960 0 0 {name=MKN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1990 0 0 {name=lk5 lab=VSS}
C {lab_pin.sym} 280 1930 0 0 {name=lk6 lab=DN}
C {lab_pin.sym} 240 1960 0 0 {name=lk7 lab=OUT}
C {lab_pin.sym} 280 1960 0 0 {name=lk8 lab=DN}
