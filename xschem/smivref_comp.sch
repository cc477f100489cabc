v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=EQ}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=STROBE}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=INP}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=INN}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=NR}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=DEC}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=RDY}
T {offset-storing preamplifier, StrongARM latch and capture latches, no static current while NR is low} 0 -700 0 0 0.25 0.25 {}
T {a capture latch keeps the decision and RDY follows it, DEC and RDY hold until STROBE falls with CLK} 0 -660 0 0 0.2 0.2 {}
T {control complements} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MSTBP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VBAT}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=STROBEB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=STROBE}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MSTBN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=STROBEB}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=STROBE}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MSTRP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VBAT}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=SPU}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=STROBEB}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MSTRN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=STR}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=STROBEB}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MSTRQ L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=lq1 lab=SPU}
C {lab_pin.sym} 1060 30 0 0 {name=lq2 lab=STR}
C {lab_pin.sym} 1020 0 0 0 {name=lq3 lab=EQ}
C {lab_pin.sym} 1060 0 0 0 {name=lq4 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MSTRE L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=lq5 lab=STR}
C {lab_pin.sym} 1320 30 0 0 {name=lq6 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=lq7 lab=EQ}
C {lab_pin.sym} 1320 0 0 0 {name=lq8 lab=VSS}
T {minimum-size VBAT gates, STR drives the latch} 0 90 0 0 0.15 0.15 {}
T {STR is STROBE and not EQ: the latch resets once EQ rises after the capture, while EQ still holds its inputs, because a reset after their release kicks them by about 1 V} 0 120 0 0 0.15 0.15 {}
T {series PMOS at twice the width keep the rise of STR} 0 150 0 0 0.15 0.15 {}
T {latch input reset with EQ} 0 240 0 0 0.3 0.3 {}
T {the preamplifier takes about 1 us to respond, so the order in which EQ releases OUT, CREF and the latch inputs does not matter} 0 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MXBP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=VBAT}
C {lab_pin.sym} 20 430 0 0 {name=l18 lab=XRB}
C {lab_pin.sym} -20 400 0 0 {name=l19 lab=EQ}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 400 0 0 {name=MXBN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l21 lab=XRB}
C {lab_pin.sym} 280 430 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 240 400 0 0 {name=l23 lab=EQ}
C {lab_pin.sym} 280 400 0 0 {name=l24 lab=VSS}
T {preamplifier, on while NR carries the replica current} 0 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MNT L=5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l25 lab=PS}
C {lab_pin.sym} 20 830 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l27 lab=NR}
C {lab_pin.sym} 20 800 0 0 {name=l28 lab=VSS}
T {eight replica diodes, about 100 nA} -20 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 800 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l29 lab=DA}
C {lab_pin.sym} 280 830 0 0 {name=l30 lab=PS}
C {lab_pin.sym} 240 800 0 0 {name=l31 lab=INP}
C {lab_pin.sym} 280 800 0 0 {name=l32 lab=VSS}
T {small gates, a few fF on OUT and CREF, offset stored on CC1 and CC2} 240 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 800 0 0 {name=MN2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l33 lab=DB}
C {lab_pin.sym} 540 830 0 0 {name=l34 lab=PS}
C {lab_pin.sym} 500 800 0 0 {name=l35 lab=INN}
C {lab_pin.sym} 540 800 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 800 0 0 {name=MPL1 L=20 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l37 lab=VBAT}
C {lab_pin.sym} 800 830 0 0 {name=l38 lab=DA}
C {lab_pin.sym} 760 800 0 0 {name=l39 lab=DA}
C {lab_pin.sym} 800 800 0 0 {name=l40 lab=VBAT}
T {diode loads in strong inversion} 760 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 800 0 0 {name=MPL2 L=20 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l41 lab=VBAT}
C {lab_pin.sym} 1060 830 0 0 {name=l42 lab=DB}
C {lab_pin.sym} 1020 800 0 0 {name=l43 lab=DB}
C {lab_pin.sym} 1060 800 0 0 {name=l44 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 800 0 0 {name=MPX1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l45 lab=VBAT}
C {lab_pin.sym} 1320 830 0 0 {name=l46 lab=DA}
C {lab_pin.sym} 1280 800 0 0 {name=l47 lab=DB}
C {lab_pin.sym} 1320 800 0 0 {name=l48 lab=VBAT}
T {cross-coupled at half the diode width, which triples the gain to about 9} 1280 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 800 0 0 {name=MPX2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l49 lab=VBAT}
C {lab_pin.sym} 1580 830 0 0 {name=l50 lab=DB}
C {lab_pin.sym} 1540 800 0 0 {name=l51 lab=DA}
C {lab_pin.sym} 1580 800 0 0 {name=l52 lab=VBAT}
T {output offset storage} 0 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CC1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l53 lab=YN}
C {lab_pin.sym} 0 1230 0 0 {name=l54 lab=DA}
T {100 fF, top plate on the floating latch input} -20 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1200 0 0 {name=CC2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l55 lab=YP}
C {lab_pin.sym} 260 1230 0 0 {name=l56 lab=DB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1200 0 0 {name=MRP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l57 lab=VBAT}
C {lab_pin.sym} 540 1230 0 0 {name=l58 lab=YP}
C {lab_pin.sym} 500 1200 0 0 {name=l59 lab=XRB}
C {lab_pin.sym} 540 1200 0 0 {name=l60 lab=VBAT}
T {latch inputs reset to VBAT, where the NMOS pair has gate drive at every corner} 500 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1200 0 0 {name=MRN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l61 lab=VBAT}
C {lab_pin.sym} 800 1230 0 0 {name=l62 lab=YN}
C {lab_pin.sym} 760 1200 0 0 {name=l63 lab=XRB}
C {lab_pin.sym} 800 1200 0 0 {name=l64 lab=VBAT}
C {capa.sym} 1040 1200 0 0 {name=CWDA value=2f}
C {lab_pin.sym} 1040 1170 0 0 {name=l65 lab=DA}
C {lab_pin.sym} 1040 1230 0 0 {name=l66 lab=VSS}
T {estimated wire load} 1020 1245 0 0 0.15 0.15 {}
C {capa.sym} 1300 1200 0 0 {name=CWDB value=2f}
C {lab_pin.sym} 1300 1170 0 0 {name=l67 lab=DB}
C {lab_pin.sym} 1300 1230 0 0 {name=l68 lab=VSS}
T {estimated wire load} 1280 1245 0 0 0.15 0.15 {}
C {capa.sym} 1560 1200 0 0 {name=CWYN value=2f}
C {lab_pin.sym} 1560 1170 0 0 {name=l69 lab=YN}
C {lab_pin.sym} 1560 1230 0 0 {name=l70 lab=VSS}
T {estimated wire load} 1540 1245 0 0 0.15 0.15 {}
C {capa.sym} 1820 1200 0 0 {name=CWYP value=2f}
C {lab_pin.sym} 1820 1170 0 0 {name=l71 lab=YP}
C {lab_pin.sym} 1820 1230 0 0 {name=l72 lab=VSS}
T {estimated wire load} 1800 1245 0 0 0.15 0.15 {}
T {StrongARM latch, its kick stays on YP and YN} 0 1640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=M1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l73 lab=P}
C {lab_pin.sym} 20 1830 0 0 {name=l74 lab=TAIL}
C {lab_pin.sym} -20 1800 0 0 {name=l75 lab=YP}
C {lab_pin.sym} 20 1800 0 0 {name=l76 lab=VSS}
T {about 2.6 mV offset sigma, a ninth of it at OUT} -20 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1800 0 0 {name=M2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 280 1830 0 0 {name=l78 lab=TAIL}
C {lab_pin.sym} 240 1800 0 0 {name=l79 lab=YN}
C {lab_pin.sym} 280 1800 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1800 0 0 {name=M0 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l81 lab=TAIL}
C {lab_pin.sym} 540 1830 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 500 1800 0 0 {name=l83 lab=STR}
C {lab_pin.sym} 540 1800 0 0 {name=l84 lab=VSS}
T {long tail, a few uA} 500 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1800 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l85 lab=ON}
C {lab_pin.sym} 800 1830 0 0 {name=l86 lab=P}
C {lab_pin.sym} 760 1800 0 0 {name=l87 lab=OP}
C {lab_pin.sym} 800 1800 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1800 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l89 lab=OP}
C {lab_pin.sym} 1060 1830 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1020 1800 0 0 {name=l91 lab=ON}
C {lab_pin.sym} 1060 1800 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1800 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l93 lab=VBAT}
C {lab_pin.sym} 1320 1830 0 0 {name=l94 lab=ON}
C {lab_pin.sym} 1280 1800 0 0 {name=l95 lab=OP}
C {lab_pin.sym} 1320 1800 0 0 {name=l96 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1800 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l97 lab=VBAT}
C {lab_pin.sym} 1580 1830 0 0 {name=l98 lab=OP}
C {lab_pin.sym} 1540 1800 0 0 {name=l99 lab=ON}
C {lab_pin.sym} 1580 1800 0 0 {name=l100 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 1800 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 0 {name=l101 lab=VBAT}
C {lab_pin.sym} 1840 1830 0 0 {name=l102 lab=ON}
C {lab_pin.sym} 1800 1800 0 0 {name=l103 lab=STR}
C {lab_pin.sym} 1840 1800 0 0 {name=l104 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 1800 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 0 {name=l105 lab=VBAT}
C {lab_pin.sym} 2100 1830 0 0 {name=l106 lab=OP}
C {lab_pin.sym} 2060 1800 0 0 {name=l107 lab=STR}
C {lab_pin.sym} 2100 1800 0 0 {name=l108 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 1800 0 0 {name=M11 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2360 1770 0 0 {name=l109 lab=VBAT}
C {lab_pin.sym} 2360 1830 0 0 {name=l110 lab=ONB}
C {lab_pin.sym} 2320 1800 0 0 {name=l111 lab=ON}
C {lab_pin.sym} 2360 1800 0 0 {name=l112 lab=VBAT}
T {skewed low, ONB and OPB rise only once an output is well below the common droop} 2320 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2060 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l113 lab=ONB}
C {lab_pin.sym} 20 2090 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} -20 2060 0 0 {name=l115 lab=ON}
C {lab_pin.sym} 20 2060 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2060 0 0 {name=M13 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2030 0 0 {name=l117 lab=VBAT}
C {lab_pin.sym} 280 2090 0 0 {name=l118 lab=OPB}
C {lab_pin.sym} 240 2060 0 0 {name=l119 lab=OP}
C {lab_pin.sym} 280 2060 0 0 {name=l120 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2060 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2030 0 0 {name=l121 lab=OPB}
C {lab_pin.sym} 540 2090 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 500 2060 0 0 {name=l123 lab=OP}
C {lab_pin.sym} 540 2060 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 2060 0 0 {name=M15 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 2030 0 0 {name=l125 lab=ON}
C {lab_pin.sym} 800 2090 0 0 {name=l126 lab=SN1}
C {lab_pin.sym} 760 2060 0 0 {name=l127 lab=ONB}
C {lab_pin.sym} 800 2060 0 0 {name=l128 lab=VSS}
T {snaps the falling output once past its inverter} 760 2105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 2060 0 0 {name=M16 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 2030 0 0 {name=l129 lab=SN1}
C {lab_pin.sym} 1060 2090 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 1020 2060 0 0 {name=l131 lab=STR}
C {lab_pin.sym} 1060 2060 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 2060 0 0 {name=M17 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 2030 0 0 {name=l133 lab=OP}
C {lab_pin.sym} 1320 2090 0 0 {name=l134 lab=SN2}
C {lab_pin.sym} 1280 2060 0 0 {name=l135 lab=OPB}
C {lab_pin.sym} 1320 2060 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 2060 0 0 {name=M18 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 2030 0 0 {name=l137 lab=SN2}
C {lab_pin.sym} 1580 2090 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1540 2060 0 0 {name=l139 lab=STR}
C {lab_pin.sym} 1580 2060 0 0 {name=l140 lab=VSS}
T {capture latches, cleared while STROBE is low} 0 2640 0 0 0.3 0.3 {}
T {a latch can be set only while neither is set, so nothing after the capture overwrites it} 0 2650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2800 0 0 {name=MA11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l141 lab=VBAT}
C {lab_pin.sym} 20 2830 0 0 {name=l142 lab=A1}
C {lab_pin.sym} -20 2800 0 0 {name=l143 lab=ONB}
C {lab_pin.sym} 20 2800 0 0 {name=l144 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2800 0 0 {name=MA12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2770 0 0 {name=l145 lab=VBAT}
C {lab_pin.sym} 280 2830 0 0 {name=l146 lab=A1}
C {lab_pin.sym} 240 2800 0 0 {name=l147 lab=CAPTB}
C {lab_pin.sym} 280 2800 0 0 {name=l148 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2800 0 0 {name=MA13 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2770 0 0 {name=l149 lab=A1}
C {lab_pin.sym} 540 2830 0 0 {name=l150 lab=D1B}
C {lab_pin.sym} 500 2800 0 0 {name=l151 lab=D1}
C {lab_pin.sym} 540 2800 0 0 {name=l152 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 2800 0 0 {name=MA14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 2770 0 0 {name=l153 lab=D1B}
C {lab_pin.sym} 800 2830 0 0 {name=l154 lab=E1}
C {lab_pin.sym} 760 2800 0 0 {name=l155 lab=ONB}
C {lab_pin.sym} 800 2800 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 2800 0 0 {name=MA15 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 0 {name=l157 lab=E1}
C {lab_pin.sym} 1060 2830 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1020 2800 0 0 {name=l159 lab=CAPTB}
C {lab_pin.sym} 1060 2800 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 2800 0 0 {name=MA16 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 2770 0 0 {name=l161 lab=D1B}
C {lab_pin.sym} 1320 2830 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 1280 2800 0 0 {name=l163 lab=D1}
C {lab_pin.sym} 1320 2800 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 2800 0 0 {name=MA17 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 0 {name=l165 lab=VBAT}
C {lab_pin.sym} 1580 2830 0 0 {name=l166 lab=B1}
C {lab_pin.sym} 1540 2800 0 0 {name=l167 lab=STROBEB}
C {lab_pin.sym} 1580 2800 0 0 {name=l168 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 2800 0 0 {name=MA18 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 2770 0 0 {name=l169 lab=B1}
C {lab_pin.sym} 1840 2830 0 0 {name=l170 lab=D1}
C {lab_pin.sym} 1800 2800 0 0 {name=l171 lab=D1B}
C {lab_pin.sym} 1840 2800 0 0 {name=l172 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 2800 0 0 {name=MA19 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2100 2770 0 0 {name=l173 lab=D1}
C {lab_pin.sym} 2100 2830 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 2060 2800 0 0 {name=l175 lab=STROBEB}
C {lab_pin.sym} 2100 2800 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 2800 0 0 {name=MA110 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2360 2770 0 0 {name=l177 lab=D1}
C {lab_pin.sym} 2360 2830 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 2320 2800 0 0 {name=l179 lab=D1B}
C {lab_pin.sym} 2360 2800 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3060 0 0 {name=MA01 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l181 lab=VBAT}
C {lab_pin.sym} 20 3090 0 0 {name=l182 lab=A0}
C {lab_pin.sym} -20 3060 0 0 {name=l183 lab=OPB}
C {lab_pin.sym} 20 3060 0 0 {name=l184 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 3060 0 0 {name=MA02 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 3030 0 0 {name=l185 lab=VBAT}
C {lab_pin.sym} 280 3090 0 0 {name=l186 lab=A0}
C {lab_pin.sym} 240 3060 0 0 {name=l187 lab=CAPTB}
C {lab_pin.sym} 280 3060 0 0 {name=l188 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3060 0 0 {name=MA03 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 3030 0 0 {name=l189 lab=A0}
C {lab_pin.sym} 540 3090 0 0 {name=l190 lab=D0B}
C {lab_pin.sym} 500 3060 0 0 {name=l191 lab=D0}
C {lab_pin.sym} 540 3060 0 0 {name=l192 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 3060 0 0 {name=MA04 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 3030 0 0 {name=l193 lab=D0B}
C {lab_pin.sym} 800 3090 0 0 {name=l194 lab=E0}
C {lab_pin.sym} 760 3060 0 0 {name=l195 lab=OPB}
C {lab_pin.sym} 800 3060 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 3060 0 0 {name=MA05 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 3030 0 0 {name=l197 lab=E0}
C {lab_pin.sym} 1060 3090 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 1020 3060 0 0 {name=l199 lab=CAPTB}
C {lab_pin.sym} 1060 3060 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 3060 0 0 {name=MA06 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 3030 0 0 {name=l201 lab=D0B}
C {lab_pin.sym} 1320 3090 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 1280 3060 0 0 {name=l203 lab=D0}
C {lab_pin.sym} 1320 3060 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 3060 0 0 {name=MA07 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 3030 0 0 {name=l205 lab=VBAT}
C {lab_pin.sym} 1580 3090 0 0 {name=l206 lab=B0}
C {lab_pin.sym} 1540 3060 0 0 {name=l207 lab=STROBEB}
C {lab_pin.sym} 1580 3060 0 0 {name=l208 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 3060 0 0 {name=MA08 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 3030 0 0 {name=l209 lab=B0}
C {lab_pin.sym} 1840 3090 0 0 {name=l210 lab=D0}
C {lab_pin.sym} 1800 3060 0 0 {name=l211 lab=D0B}
C {lab_pin.sym} 1840 3060 0 0 {name=l212 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 3060 0 0 {name=MA09 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2100 3030 0 0 {name=l213 lab=D0}
C {lab_pin.sym} 2100 3090 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 2060 3060 0 0 {name=l215 lab=STROBEB}
C {lab_pin.sym} 2100 3060 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 3060 0 0 {name=MA010 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2360 3030 0 0 {name=l217 lab=D0}
C {lab_pin.sym} 2360 3090 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 2320 3060 0 0 {name=l219 lab=D0B}
C {lab_pin.sym} 2360 3060 0 0 {name=l220 lab=VSS}
T {captured flag} 0 3540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3700 0 0 {name=MC1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3670 0 0 {name=l221 lab=VBAT}
C {lab_pin.sym} 20 3730 0 0 {name=l222 lab=C3}
C {lab_pin.sym} -20 3700 0 0 {name=l223 lab=D1}
C {lab_pin.sym} 20 3700 0 0 {name=l224 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 3700 0 0 {name=MC2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 3670 0 0 {name=l225 lab=C3}
C {lab_pin.sym} 280 3730 0 0 {name=l226 lab=CAPTB}
C {lab_pin.sym} 240 3700 0 0 {name=l227 lab=D0}
C {lab_pin.sym} 280 3700 0 0 {name=l228 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3700 0 0 {name=MC3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 3670 0 0 {name=l229 lab=CAPTB}
C {lab_pin.sym} 540 3730 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 500 3700 0 0 {name=l231 lab=D1}
C {lab_pin.sym} 540 3700 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 3700 0 0 {name=MC4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 3670 0 0 {name=l233 lab=CAPTB}
C {lab_pin.sym} 800 3730 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 760 3700 0 0 {name=l235 lab=D0}
C {lab_pin.sym} 800 3700 0 0 {name=l236 lab=VSS}
T {ready, 80 to 170 ns after the capture, falls fast} 0 3940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4100 0 0 {name=MR1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4070 0 0 {name=l237 lab=VBAT}
C {lab_pin.sym} 20 4130 0 0 {name=l238 lab=RA}
C {lab_pin.sym} -20 4100 0 0 {name=l239 lab=CAPTB}
C {lab_pin.sym} 20 4100 0 0 {name=l240 lab=VBAT}
T {weak pull-up} -20 4145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 4100 0 0 {name=MR2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 4070 0 0 {name=l241 lab=RA}
C {lab_pin.sym} 280 4130 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 240 4100 0 0 {name=l243 lab=CAPTB}
C {lab_pin.sym} 280 4100 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 4100 0 0 {name=MR3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 4070 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 540 4130 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 500 4100 0 0 {name=l247 lab=RA}
C {lab_pin.sym} 540 4100 0 0 {name=l248 lab=VSS}
T {gate load} 500 4145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 4100 0 0 {name=MR4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 4070 0 0 {name=l249 lab=VBAT}
C {lab_pin.sym} 800 4130 0 0 {name=l250 lab=RB}
C {lab_pin.sym} 760 4100 0 0 {name=l251 lab=RA}
C {lab_pin.sym} 800 4100 0 0 {name=l252 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 4100 0 0 {name=MR5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 4070 0 0 {name=l253 lab=RB}
C {lab_pin.sym} 1060 4130 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} 1020 4100 0 0 {name=l255 lab=RA}
C {lab_pin.sym} 1060 4100 0 0 {name=l256 lab=VSS}
T {weak pull-down} 1020 4145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 4100 0 0 {name=MR6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 4070 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 1320 4130 0 0 {name=l258 lab=VSS}
C {lab_pin.sym} 1280 4100 0 0 {name=l259 lab=RB}
C {lab_pin.sym} 1320 4100 0 0 {name=l260 lab=VSS}
T {gate load} 1280 4145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 4100 0 0 {name=MR7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 4070 0 0 {name=l261 lab=VBAT}
C {lab_pin.sym} 1580 4130 0 0 {name=l262 lab=RDY}
C {lab_pin.sym} 1540 4100 0 0 {name=l263 lab=RB}
C {lab_pin.sym} 1580 4100 0 0 {name=l264 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 4100 0 0 {name=MR8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 4070 0 0 {name=l265 lab=RDY}
C {lab_pin.sym} 1840 4130 0 0 {name=l266 lab=VSS}
C {lab_pin.sym} 1800 4100 0 0 {name=l267 lab=RB}
C {lab_pin.sym} 1840 4100 0 0 {name=l268 lab=VSS}
T {decision} 0 4440 0 0 0.3 0.3 {}
T {DEC is the captured decision, high when INP was above INN} 0 4450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4600 0 0 {name=MD1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4570 0 0 {name=l269 lab=VBAT}
C {lab_pin.sym} 20 4630 0 0 {name=l270 lab=DECB}
C {lab_pin.sym} -20 4600 0 0 {name=l271 lab=D1}
C {lab_pin.sym} 20 4600 0 0 {name=l272 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 4600 0 0 {name=MD2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 4570 0 0 {name=l273 lab=DECB}
C {lab_pin.sym} 280 4630 0 0 {name=l274 lab=VSS}
C {lab_pin.sym} 240 4600 0 0 {name=l275 lab=D1}
C {lab_pin.sym} 280 4600 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 4600 0 0 {name=MD3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 4570 0 0 {name=l277 lab=VBAT}
C {lab_pin.sym} 540 4630 0 0 {name=l278 lab=DEC}
C {lab_pin.sym} 500 4600 0 0 {name=l279 lab=DECB}
C {lab_pin.sym} 540 4600 0 0 {name=l280 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 4600 0 0 {name=MD4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 4570 0 0 {name=l281 lab=DEC}
C {lab_pin.sym} 800 4630 0 0 {name=l282 lab=VSS}
C {lab_pin.sym} 760 4600 0 0 {name=l283 lab=DECB}
C {lab_pin.sym} 800 4600 0 0 {name=l284 lab=VSS}
T {latch internal nodes reset} 0 4800 0 0 0.3 0.3 {}
T {P and Q to VBAT with the outputs, so a decision leaves no charge behind for the next one} 0 4810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4900 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4870 0 0 {name=lr0a lab=VBAT}
C {lab_pin.sym} 20 4930 0 0 {name=lr0b lab=P}
C {lab_pin.sym} -20 4900 0 0 {name=lr0c lab=STR}
C {lab_pin.sym} 20 4900 0 0 {name=lr0d lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 4900 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 4870 0 0 {name=lr1a lab=VBAT}
C {lab_pin.sym} 280 4930 0 0 {name=lr1b lab=Q}
C {lab_pin.sym} 240 4900 0 0 {name=lr1c lab=STR}
C {lab_pin.sym} 280 4900 0 0 {name=lr1d lab=VBAT}
