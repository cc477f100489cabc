v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VG}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=A}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=B}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=INP}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=CREF}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=VGR}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=RPL}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=HOLD}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=SHORT}
C {iopin.sym} -400 -240 0 0 {name=p13 lab=EQ}
C {iopin.sym} -400 -210 0 0 {name=p14 lab=NR}
T {HOLD high opens SW and runs the replica, SHORT high moves INP from B to A, EQ high ties OUT and CREF to VGR} 0 -720 0 0 0.25 0.25 {}
T {control complements} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 60 0 0 {name=MPHOLD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l1 lab=HOLDB}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VBAT}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=HOLD}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 60 0 0 {name=MNHOLD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=HOLDB}
C {lab_pin.sym} 280 90 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 240 60 0 0 {name=l7 lab=HOLD}
C {lab_pin.sym} 280 60 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 60 0 0 {name=MPEQ L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 90 0 0 {name=l9 lab=EQB}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=VBAT}
C {lab_pin.sym} 500 60 0 0 {name=l11 lab=EQ}
C {lab_pin.sym} 540 60 0 0 {name=l12 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 60 0 0 {name=MNEQ L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=EQB}
C {lab_pin.sym} 800 90 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 760 60 0 0 {name=l15 lab=EQ}
C {lab_pin.sym} 800 60 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 60 0 0 {name=MPSHORT L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 90 0 0 {name=l17 lab=SHORTB}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=VBAT}
C {lab_pin.sym} 1020 60 0 0 {name=l19 lab=SHORT}
C {lab_pin.sym} 1060 60 0 0 {name=l20 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 60 0 0 {name=MNSHORT L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=SHORTB}
C {lab_pin.sym} 1320 90 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1280 60 0 0 {name=l23 lab=SHORT}
C {lab_pin.sym} 1320 60 0 0 {name=l24 lab=VSS}
T {minimum-size VBAT inverters} 0 120 0 0 0.15 0.15 {}
T {SW, OUT to VG while HOLD is low} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 380 0 0 {name=MSWP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l25 lab=VG}
C {lab_pin.sym} 20 350 0 0 {name=l26 lab=OUT}
C {lab_pin.sym} -20 380 0 0 {name=l27 lab=HOLD}
C {lab_pin.sym} 20 380 0 0 {name=l28 lab=VBAT}
T {minimum PMOS, about 0.3 fC of channel charge} -20 425 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 380 0 0 {name=MSWN L=0.5 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 350 0 0 {name=l29 lab=VG}
C {lab_pin.sym} 280 410 0 0 {name=l30 lab=OUT}
C {lab_pin.sym} 240 380 0 0 {name=l31 lab=HOLDB}
C {lab_pin.sym} 280 380 0 0 {name=l32 lab=VSS}
T {NMOS three times wider, its smaller overdrive near VBAT - 1.1 V balances the charge} 240 425 0 0 0.15 0.15 {}
T {hold capacitor, VG to VBAT} 0 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CH1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l33 lab=VBAT}
C {lab_pin.sym} 0 730 0 0 {name=l34 lab=VG}
T {2 x 50 x 50 um, about 10 pF in all} -20 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 700 0 0 {name=CH2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 670 0 0 {name=l35 lab=VBAT}
C {lab_pin.sym} 260 730 0 0 {name=l36 lab=VG}
T {input switch, break before make} 0 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1020 0 0 {name=MNAP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l37 lab=NA}
C {lab_pin.sym} 20 990 0 0 {name=l38 lab=VBAT}
C {lab_pin.sym} -20 1020 0 0 {name=l39 lab=SHORTB}
C {lab_pin.sym} 20 1020 0 0 {name=l40 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1020 0 0 {name=MNAP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1050 0 0 {name=l41 lab=GA}
C {lab_pin.sym} 280 990 0 0 {name=l42 lab=NA}
C {lab_pin.sym} 240 1020 0 0 {name=l43 lab=GB}
C {lab_pin.sym} 280 1020 0 0 {name=l44 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1020 0 0 {name=MNAN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 990 0 0 {name=l45 lab=GA}
C {lab_pin.sym} 540 1050 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 500 1020 0 0 {name=l47 lab=SHORTB}
C {lab_pin.sym} 540 1020 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1020 0 0 {name=MNAN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 990 0 0 {name=l49 lab=GA}
C {lab_pin.sym} 800 1050 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 760 1020 0 0 {name=l51 lab=GB}
C {lab_pin.sym} 800 1020 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1020 0 0 {name=MNBP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 1050 0 0 {name=l53 lab=NB}
C {lab_pin.sym} 1060 990 0 0 {name=l54 lab=VBAT}
C {lab_pin.sym} 1020 1020 0 0 {name=l55 lab=SHORT}
C {lab_pin.sym} 1060 1020 0 0 {name=l56 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1020 0 0 {name=MNBP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1050 0 0 {name=l57 lab=GB}
C {lab_pin.sym} 1320 990 0 0 {name=l58 lab=NB}
C {lab_pin.sym} 1280 1020 0 0 {name=l59 lab=GA}
C {lab_pin.sym} 1320 1020 0 0 {name=l60 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1020 0 0 {name=MNBN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 990 0 0 {name=l61 lab=GB}
C {lab_pin.sym} 1580 1050 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1540 1020 0 0 {name=l63 lab=SHORT}
C {lab_pin.sym} 1580 1020 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 1020 0 0 {name=MNBN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 990 0 0 {name=l65 lab=GB}
C {lab_pin.sym} 1840 1050 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1800 1020 0 0 {name=l67 lab=GA}
C {lab_pin.sym} 1840 1020 0 0 {name=l68 lab=VSS}
T {cross-coupled NOR pair, GA and GB never high together} 0 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1280 0 0 {name=MINA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l69 lab=INP}
C {lab_pin.sym} 20 1310 0 0 {name=l70 lab=A}
C {lab_pin.sym} -20 1280 0 0 {name=l71 lab=GA}
C {lab_pin.sym} 20 1280 0 0 {name=l72 lab=VSS}
T {NMOS only, A and B sit near 0.6 V} -20 1325 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1280 0 0 {name=MINB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1250 0 0 {name=l73 lab=INP}
C {lab_pin.sym} 280 1310 0 0 {name=l74 lab=B}
C {lab_pin.sym} 240 1280 0 0 {name=l75 lab=GB}
C {lab_pin.sym} 280 1280 0 0 {name=l76 lab=VSS}
T {equalizing switches, OUT and CREF identical} 0 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=MEOP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l77 lab=VGR}
C {lab_pin.sym} 20 1570 0 0 {name=l78 lab=OUT}
C {lab_pin.sym} -20 1600 0 0 {name=l79 lab=EQB}
C {lab_pin.sym} 20 1600 0 0 {name=l80 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1600 0 0 {name=MEON L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l81 lab=VGR}
C {lab_pin.sym} 280 1630 0 0 {name=l82 lab=OUT}
C {lab_pin.sym} 240 1600 0 0 {name=l83 lab=EQ}
C {lab_pin.sym} 280 1600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1600 0 0 {name=MECP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1630 0 0 {name=l85 lab=VGR}
C {lab_pin.sym} 540 1570 0 0 {name=l86 lab=CREF}
C {lab_pin.sym} 500 1600 0 0 {name=l87 lab=EQB}
C {lab_pin.sym} 540 1600 0 0 {name=l88 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1600 0 0 {name=MECN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l89 lab=VGR}
C {lab_pin.sym} 800 1630 0 0 {name=l90 lab=CREF}
C {lab_pin.sym} 760 1600 0 0 {name=l91 lab=EQ}
C {lab_pin.sym} 800 1600 0 0 {name=l92 lab=VSS}
T {CREF dummies for the load OUT sees from SW and the OTA output drains} 0 1760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1920 0 0 {name=MDSWP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l93 lab=VGR}
C {lab_pin.sym} 20 1890 0 0 {name=l94 lab=CREF}
C {lab_pin.sym} -20 1920 0 0 {name=l95 lab=HOLD}
C {lab_pin.sym} 20 1920 0 0 {name=l96 lab=VBAT}
T {copy of SW from CREF to VGR, switched with SW, so CREF has its junctions, leakage and HOLD coupling} -20 1965 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1920 0 0 {name=MDSWN L=0.5 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1890 0 0 {name=l97 lab=VGR}
C {lab_pin.sym} 280 1950 0 0 {name=l98 lab=CREF}
C {lab_pin.sym} 240 1920 0 0 {name=l99 lab=HOLDB}
C {lab_pin.sym} 280 1920 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1920 0 0 {name=MDOP L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1950 0 0 {name=l101 lab=CREF}
C {lab_pin.sym} 540 1890 0 0 {name=l102 lab=VBAT}
C {lab_pin.sym} 500 1920 0 0 {name=l103 lab=VBAT}
C {lab_pin.sym} 540 1920 0 0 {name=l104 lab=VBAT}
T {copies of the OTA output drains, held off} 500 1965 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1920 0 0 {name=MDON L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1890 0 0 {name=l105 lab=CREF}
C {lab_pin.sym} 800 1950 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 760 1920 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 800 1920 0 0 {name=l108 lab=VSS}
C {capa.sym} 1040 1920 0 0 {name=CW1 value=5f}
C {lab_pin.sym} 1040 1890 0 0 {name=l109 lab=OUT}
C {lab_pin.sym} 1040 1950 0 0 {name=l110 lab=VSS}
T {estimated wire load} 1020 1965 0 0 0.15 0.15 {}
C {capa.sym} 1300 1920 0 0 {name=CW2 value=5f}
C {lab_pin.sym} 1300 1890 0 0 {name=l111 lab=CREF}
C {lab_pin.sym} 1300 1950 0 0 {name=l112 lab=VSS}
T {estimated wire load} 1280 1965 0 0 0.15 0.15 {}
T {replica, a held mirror unit current into a diode-connected mirror unit} 0 2080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2240 0 0 {name=MREN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l113 lab=NR}
C {lab_pin.sym} 20 2210 0 0 {name=l114 lab=RPL}
C {lab_pin.sym} -20 2240 0 0 {name=l115 lab=HOLDB}
C {lab_pin.sym} 20 2240 0 0 {name=l116 lab=VBAT}
T {passes RPL only while HOLD is high} -20 2285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 2240 0 0 {name=MNR L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2210 0 0 {name=l117 lab=NR}
C {lab_pin.sym} 280 2270 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 240 2240 0 0 {name=l119 lab=NR}
C {lab_pin.sym} 280 2240 0 0 {name=l120 lab=VSS}
T {diode, strong inversion; NR also biases the comparator preamplifier, which therefore runs only while HOLD is high} 240 2285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2240 0 0 {name=MNC L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2210 0 0 {name=l121 lab=VGD}
C {lab_pin.sym} 540 2270 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 500 2240 0 0 {name=l123 lab=NR}
C {lab_pin.sym} 540 2240 0 0 {name=l124 lab=VSS}
T {copy sinking from the VGR diode through its drain VGD} 500 2285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 2240 0 0 {name=MOFF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 2210 0 0 {name=l125 lab=NR}
C {lab_pin.sym} 800 2270 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 760 2240 0 0 {name=l127 lab=HOLDB}
C {lab_pin.sym} 800 2240 0 0 {name=l128 lab=VSS}
T {clamps the diode off while HOLD is low} 760 2285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 2240 0 0 {name=MVGD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 2210 0 0 {name=lvd1 lab=VGD}
C {lab_pin.sym} 1060 2270 0 0 {name=lvd2 lab=VGR}
C {lab_pin.sym} 1020 2240 0 0 {name=lvd3 lab=HOLD}
C {lab_pin.sym} 1060 2240 0 0 {name=lvd4 lab=VSS}
T {closes the diode while HOLD is high} 1020 2285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 2240 0 0 {name=MVPP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 2210 0 0 {name=lvp1 lab=VG}
C {lab_pin.sym} 1320 2270 0 0 {name=lvp2 lab=VGR}
C {lab_pin.sym} 1280 2240 0 0 {name=lvp3 lab=HOLD}
C {lab_pin.sym} 1320 2240 0 0 {name=lvp4 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 2240 0 0 {name=MVPN L=0.5 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 2210 0 0 {name=lvn1 lab=VG}
C {lab_pin.sym} 1580 2270 0 0 {name=lvn2 lab=VGR}
C {lab_pin.sym} 1540 2240 0 0 {name=lvn3 lab=HOLDB}
C {lab_pin.sym} 1580 2240 0 0 {name=lvn4 lab=VSS}
T {VGR on VG while HOLD is low, as SW, so the replica starts a calibration from the held level instead of a floating gate about 0.4 V higher, which took about 150 us to settle at slow_cold} 1280 2285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2500 0 0 {name=MPG1 L=20 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l129 lab=mpg1}
C {lab_pin.sym} 20 2470 0 0 {name=l130 lab=VBAT}
C {lab_pin.sym} -20 2500 0 0 {name=l131 lab=VGR}
C {lab_pin.sym} 20 2500 0 0 {name=l132 lab=VBAT}
T {a copy of one mirror unit, 14 x W 4.5 L 20, VGR is its gate} -20 2545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2500 0 0 {name=MPG2 L=20 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2530 0 0 {name=l133 lab=mpg2}
C {lab_pin.sym} 280 2470 0 0 {name=l134 lab=mpg1}
C {lab_pin.sym} 240 2500 0 0 {name=l135 lab=VGR}
C {lab_pin.sym} 280 2500 0 0 {name=l136 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2500 0 0 {name=MPG3 L=20 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2530 0 0 {name=l137 lab=mpg3}
C {lab_pin.sym} 540 2470 0 0 {name=l138 lab=mpg2}
C {lab_pin.sym} 500 2500 0 0 {name=l139 lab=VGR}
C {lab_pin.sym} 540 2500 0 0 {name=l140 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 2500 0 0 {name=MPG4 L=20 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 2530 0 0 {name=l141 lab=mpg4}
C {lab_pin.sym} 800 2470 0 0 {name=l142 lab=mpg3}
C {lab_pin.sym} 760 2500 0 0 {name=l143 lab=VGR}
C {lab_pin.sym} 800 2500 0 0 {name=l144 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 2500 0 0 {name=MPG5 L=20 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 2530 0 0 {name=l145 lab=mpg5}
C {lab_pin.sym} 1060 2470 0 0 {name=l146 lab=mpg4}
C {lab_pin.sym} 1020 2500 0 0 {name=l147 lab=VGR}
C {lab_pin.sym} 1060 2500 0 0 {name=l148 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 2500 0 0 {name=MPG6 L=20 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 2530 0 0 {name=l149 lab=mpg6}
C {lab_pin.sym} 1320 2470 0 0 {name=l150 lab=mpg5}
C {lab_pin.sym} 1280 2500 0 0 {name=l151 lab=VGR}
C {lab_pin.sym} 1320 2500 0 0 {name=l152 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 2500 0 0 {name=MPG7 L=20 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 2530 0 0 {name=l153 lab=mpg7}
C {lab_pin.sym} 1580 2470 0 0 {name=l154 lab=mpg6}
C {lab_pin.sym} 1540 2500 0 0 {name=l155 lab=VGR}
C {lab_pin.sym} 1580 2500 0 0 {name=l156 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 2500 0 0 {name=MPG8 L=20 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 2530 0 0 {name=l157 lab=mpg8}
C {lab_pin.sym} 1840 2470 0 0 {name=l158 lab=mpg7}
C {lab_pin.sym} 1800 2500 0 0 {name=l159 lab=VGR}
C {lab_pin.sym} 1840 2500 0 0 {name=l160 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2720 0 0 {name=MPG9 L=20 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2750 0 0 {name=l161 lab=mpg9}
C {lab_pin.sym} 20 2690 0 0 {name=l162 lab=mpg8}
C {lab_pin.sym} -20 2720 0 0 {name=l163 lab=VGR}
C {lab_pin.sym} 20 2720 0 0 {name=l164 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2720 0 0 {name=MPG10 L=20 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2750 0 0 {name=l165 lab=mpg10}
C {lab_pin.sym} 280 2690 0 0 {name=l166 lab=mpg9}
C {lab_pin.sym} 240 2720 0 0 {name=l167 lab=VGR}
C {lab_pin.sym} 280 2720 0 0 {name=l168 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2720 0 0 {name=MPG11 L=20 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2750 0 0 {name=l169 lab=mpg11}
C {lab_pin.sym} 540 2690 0 0 {name=l170 lab=mpg10}
C {lab_pin.sym} 500 2720 0 0 {name=l171 lab=VGR}
C {lab_pin.sym} 540 2720 0 0 {name=l172 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 2720 0 0 {name=MPG12 L=20 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 2750 0 0 {name=l173 lab=mpg12}
C {lab_pin.sym} 800 2690 0 0 {name=l174 lab=mpg11}
C {lab_pin.sym} 760 2720 0 0 {name=l175 lab=VGR}
C {lab_pin.sym} 800 2720 0 0 {name=l176 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 2720 0 0 {name=MPG13 L=20 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 2750 0 0 {name=l177 lab=mpg13}
C {lab_pin.sym} 1060 2690 0 0 {name=l178 lab=mpg12}
C {lab_pin.sym} 1020 2720 0 0 {name=l179 lab=VGR}
C {lab_pin.sym} 1060 2720 0 0 {name=l180 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 2720 0 0 {name=MPG14 L=20 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 2750 0 0 {name=l181 lab=VGD}
C {lab_pin.sym} 1320 2690 0 0 {name=l182 lab=mpg13}
C {lab_pin.sym} 1280 2720 0 0 {name=l183 lab=VGR}
C {lab_pin.sym} 1320 2720 0 0 {name=l184 lab=VBAT}
T {CREF dummies for the gates of the two OTA load clamps on OUT, so the comparator kick sees the same capacitance on both inputs} 0 3000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3160 0 0 {name=MKD1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3190 0 0 {name=lkd1 lab=VSS}
C {lab_pin.sym} 20 3130 0 0 {name=lkd2 lab=VSS}
C {lab_pin.sym} -20 3160 0 0 {name=lkd3 lab=CREF}
C {lab_pin.sym} 20 3160 0 0 {name=lkd4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 3160 0 0 {name=MKD2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 3190 0 0 {name=lkd5 lab=VSS}
C {lab_pin.sym} 280 3130 0 0 {name=lkd6 lab=VSS}
C {lab_pin.sym} 240 3160 0 0 {name=lkd7 lab=CREF}
C {lab_pin.sym} 280 3160 0 0 {name=lkd8 lab=VSS}
