v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VG}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=SNS}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=READY}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=A}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=B}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=VREF}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=E8}
T {start-up pulls VG down while SNS is low, READY 1.5 to 3.7 ms after VBAT reaches 2.4 V} 0 -700 0 0 0.2 0.2 {}
T {long devices limit the crossbar current while SNS passes the threshold} -400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 0 0 0 {name=M1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 30 0 0 {name=l1 lab=DEAD}
C {lab_pin.sym} -380 -30 0 0 {name=l2 lab=VBAT}
C {lab_pin.sym} -420 0 0 0 {name=l3 lab=SNS}
C {lab_pin.sym} -380 0 0 0 {name=l4 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 240 0 0 {name=M2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 210 0 0 {name=l5 lab=DEAD}
C {lab_pin.sym} -380 270 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -420 240 0 0 {name=l7 lab=SNS}
C {lab_pin.sym} -380 240 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=LIVE}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=VBAT}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=DEAD}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l13 lab=LIVE}
C {lab_pin.sym} 20 270 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=l15 lab=DEAD}
C {lab_pin.sym} 20 240 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 720 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 690 0 0 {name=l17 lab=SNS}
C {lab_pin.sym} -400 750 0 0 {name=l18 lab=VSS}
T {holds SNS low against the VBAT ramp} -370 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 720 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -780 690 0 0 {name=l19 lab=SNS}
C {lab_pin.sym} -780 750 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} -820 720 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -780 720 0 0 {name=l22 lab=VSS}
T {off-state leak, lets SNS fall when the core carries no current at all} -750 700 0 0 0.2 0.2 {}
T {bias of a few hundred nA from long PMOS in series, on only while SNS is low} 800 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=B1}
C {lab_pin.sym} 820 -30 0 0 {name=l24 lab=VBAT}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=LIVE}
C {lab_pin.sym} 820 0 0 0 {name=l26 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 240 0 0 {name=M6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l27 lab=B2}
C {lab_pin.sym} 820 210 0 0 {name=l28 lab=B1}
C {lab_pin.sym} 780 240 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 820 240 0 0 {name=l30 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 480 0 0 {name=M7 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 510 0 0 {name=l31 lab=B3}
C {lab_pin.sym} 820 450 0 0 {name=l32 lab=B2}
C {lab_pin.sym} 780 480 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 820 480 0 0 {name=l34 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 720 0 0 {name=M22 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l35 lab=B4}
C {lab_pin.sym} 820 690 0 0 {name=l36 lab=B3}
C {lab_pin.sym} 780 720 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 820 720 0 0 {name=l38 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 960 0 0 {name=M23 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 990 0 0 {name=l39 lab=GI}
C {lab_pin.sym} 820 930 0 0 {name=l40 lab=B4}
C {lab_pin.sym} 780 960 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 820 960 0 0 {name=l42 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l43 lab=GI}
C {lab_pin.sym} 1220 1230 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1180 1200 0 0 {name=l45 lab=GI}
C {lab_pin.sym} 1220 1200 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l47 lab=GI}
C {lab_pin.sym} 820 1230 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l49 lab=LIVE}
C {lab_pin.sym} 820 1200 0 0 {name=l50 lab=VSS}
T {clamp} 850 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1200 0 0 {name=M9 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l51 lab=VG}
C {lab_pin.sym} 1620 1230 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1580 1200 0 0 {name=l53 lab=GI}
C {lab_pin.sym} 1620 1200 0 0 {name=l54 lab=VSS}
T {injector, a copy of the whole bias, so the core starts within 0.4 ms at slow_cold; VREF overshoots to 2.5 V for 0.3 ms at fast_hot} 1650 1180 0 0 0.2 0.2 {}
T {SNS pull-down of about 1/600 of the bias while SNS is low, far below the 12.5 nA copy, and gone once SNS is high} 800 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1440 0 0 {name=M11 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l55 lab=SNS}
C {lab_pin.sym} 1220 1470 0 0 {name=l56 lab=K1}
C {lab_pin.sym} 1180 1440 0 0 {name=l57 lab=GI}
C {lab_pin.sym} 1220 1440 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1680 0 0 {name=M12 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 0 {name=l59 lab=K1}
C {lab_pin.sym} 1220 1710 0 0 {name=l60 lab=K2}
C {lab_pin.sym} 1180 1680 0 0 {name=l61 lab=GI}
C {lab_pin.sym} 1220 1680 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1920 0 0 {name=M13 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1890 0 0 {name=l63 lab=K2}
C {lab_pin.sym} 1220 1950 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1180 1920 0 0 {name=l65 lab=GI}
C {lab_pin.sym} 1220 1920 0 0 {name=l66 lab=VSS}
T {the copy charges the delay capacitor, which is held at VSS while SNS is low} 2000 -3900 0 0 0.2 0.2 {}
T {copy of 1/10 of a mirror unit (same L stack of 14 x 20 um, W 0.45 against 4.5 um), about 1.25 nA} 2000 -3600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -3120 0 0 {name=M15 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -3090 0 0 {name=l67 lab=D1}
C {lab_pin.sym} 2420 -3150 0 0 {name=l68 lab=VBAT}
C {lab_pin.sym} 2380 -3120 0 0 {name=l69 lab=VG}
C {lab_pin.sym} 2420 -3120 0 0 {name=l70 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -2880 0 0 {name=M65 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -2850 0 0 {name=l71 lab=D2}
C {lab_pin.sym} 2420 -2910 0 0 {name=l72 lab=D1}
C {lab_pin.sym} 2380 -2880 0 0 {name=l73 lab=VG}
C {lab_pin.sym} 2420 -2880 0 0 {name=l74 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -2640 0 0 {name=M66 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -2610 0 0 {name=l75 lab=D3}
C {lab_pin.sym} 2420 -2670 0 0 {name=l76 lab=D2}
C {lab_pin.sym} 2380 -2640 0 0 {name=l77 lab=VG}
C {lab_pin.sym} 2420 -2640 0 0 {name=l78 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -2400 0 0 {name=M67 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -2370 0 0 {name=l79 lab=D4}
C {lab_pin.sym} 2420 -2430 0 0 {name=l80 lab=D3}
C {lab_pin.sym} 2380 -2400 0 0 {name=l81 lab=VG}
C {lab_pin.sym} 2420 -2400 0 0 {name=l82 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -2160 0 0 {name=M68 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -2130 0 0 {name=l83 lab=D5}
C {lab_pin.sym} 2420 -2190 0 0 {name=l84 lab=D4}
C {lab_pin.sym} 2380 -2160 0 0 {name=l85 lab=VG}
C {lab_pin.sym} 2420 -2160 0 0 {name=l86 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -1920 0 0 {name=M69 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -1890 0 0 {name=l87 lab=D6}
C {lab_pin.sym} 2420 -1950 0 0 {name=l88 lab=D5}
C {lab_pin.sym} 2380 -1920 0 0 {name=l89 lab=VG}
C {lab_pin.sym} 2420 -1920 0 0 {name=l90 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -1680 0 0 {name=M70 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -1650 0 0 {name=l91 lab=D7}
C {lab_pin.sym} 2420 -1710 0 0 {name=l92 lab=D6}
C {lab_pin.sym} 2380 -1680 0 0 {name=l93 lab=VG}
C {lab_pin.sym} 2420 -1680 0 0 {name=l94 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -1440 0 0 {name=M71 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -1410 0 0 {name=l95 lab=D8}
C {lab_pin.sym} 2420 -1470 0 0 {name=l96 lab=D7}
C {lab_pin.sym} 2380 -1440 0 0 {name=l97 lab=VG}
C {lab_pin.sym} 2420 -1440 0 0 {name=l98 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -1200 0 0 {name=M72 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -1170 0 0 {name=l99 lab=D9}
C {lab_pin.sym} 2420 -1230 0 0 {name=l100 lab=D8}
C {lab_pin.sym} 2380 -1200 0 0 {name=l101 lab=VG}
C {lab_pin.sym} 2420 -1200 0 0 {name=l102 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -960 0 0 {name=M73 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 0 {name=l103 lab=D10}
C {lab_pin.sym} 2420 -990 0 0 {name=l104 lab=D9}
C {lab_pin.sym} 2380 -960 0 0 {name=l105 lab=VG}
C {lab_pin.sym} 2420 -960 0 0 {name=l106 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -720 0 0 {name=M74 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -690 0 0 {name=l107 lab=D11}
C {lab_pin.sym} 2420 -750 0 0 {name=l108 lab=D10}
C {lab_pin.sym} 2380 -720 0 0 {name=l109 lab=VG}
C {lab_pin.sym} 2420 -720 0 0 {name=l110 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -480 0 0 {name=M75 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -450 0 0 {name=l111 lab=D12}
C {lab_pin.sym} 2420 -510 0 0 {name=l112 lab=D11}
C {lab_pin.sym} 2380 -480 0 0 {name=l113 lab=VG}
C {lab_pin.sym} 2420 -480 0 0 {name=l114 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -240 0 0 {name=M76 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -210 0 0 {name=l115 lab=D13}
C {lab_pin.sym} 2420 -270 0 0 {name=l116 lab=D12}
C {lab_pin.sym} 2380 -240 0 0 {name=l117 lab=VG}
C {lab_pin.sym} 2420 -240 0 0 {name=l118 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=M77 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l119 lab=DLY}
C {lab_pin.sym} 2420 -30 0 0 {name=l120 lab=D13}
C {lab_pin.sym} 2380 0 0 0 {name=l121 lab=VG}
C {lab_pin.sym} 2420 0 0 0 {name=l122 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 720 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l123 lab=DLY}
C {lab_pin.sym} 2020 750 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1980 720 0 0 {name=l125 lab=DEAD}
C {lab_pin.sym} 2020 720 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 720 0 0 {name=C2 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 690 0 0 {name=l127 lab=DLY}
C {lab_pin.sym} 2400 750 0 0 {name=l128 lab=VSS}
T {7.2 pF: READY about 2.5 ms after the core current is sensed at typical, once the loop has settled} 2830 1180 0 0 0.2 0.2 {}
T {DLY carries no feedback: a pull-up that snapped DLY to VBAT made a latch that a 20 us step flipped as soon as DEAD released it} 3200 500 0 0 0.2 0.2 {}
T {M24 opens the pull-up once READY is high, so the slow DLY ramp draws no crossbar current, and M25 restores NDLY while the core is dead} 3200 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 0 0 0 {name=M17 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l133 lab=NDLY}
C {lab_pin.sym} 3220 -30 0 0 {name=l134 lab=PX}
C {lab_pin.sym} 3180 0 0 0 {name=l135 lab=DLY}
C {lab_pin.sym} 3220 0 0 0 {name=l136 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 240 0 0 {name=M18 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 210 0 0 {name=l137 lab=NDLY}
C {lab_pin.sym} 3220 270 0 0 {name=l138 lab=NX}
C {lab_pin.sym} 3180 240 0 0 {name=l139 lab=DLY}
C {lab_pin.sym} 3220 240 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 240 0 0 {name=M24 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l141 lab=PX}
C {lab_pin.sym} 2820 210 0 0 {name=l142 lab=VBAT}
C {lab_pin.sym} 2780 240 0 0 {name=l143 lab=READY}
C {lab_pin.sym} 2820 240 0 0 {name=l144 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -300 0 0 {name=M25 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 0 {name=l201 lab=NDLY}
C {lab_pin.sym} 2820 -330 0 0 {name=l202 lab=VBAT}
C {lab_pin.sym} 2780 -300 0 0 {name=l203 lab=LIVE}
C {lab_pin.sym} 2820 -300 0 0 {name=l204 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 0 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l145 lab=READY}
C {lab_pin.sym} 3620 -30 0 0 {name=l146 lab=VBAT}
C {lab_pin.sym} 3580 0 0 0 {name=l147 lab=NDLY}
C {lab_pin.sym} 3620 0 0 0 {name=l148 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 240 0 0 {name=M20 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 210 0 0 {name=l149 lab=READY}
C {lab_pin.sym} 3620 270 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 3580 240 0 0 {name=l151 lab=NDLY}
C {lab_pin.sym} 3620 240 0 0 {name=l152 lab=VSS}
T {dead-core detector: with almost no current in R1, A sits Vt ln 8 above B (49 mV at 0 C), while the running loop holds them within a few mV} -2000 -4200 0 0 0.2 0.2 {}
T {tail copy of 1/10 of a mirror unit (same stack of 14 x 20 um, W 0.45), about 1.25 nA, and 13 pA in the dead state at slow_cold} -2000 -4160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -3900 0 0 {name=M26 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1580 -3870 0 0 {name=l301 lab=T1}
C {lab_pin.sym} -1580 -3930 0 0 {name=l302 lab=VBAT}
C {lab_pin.sym} -1620 -3900 0 0 {name=l303 lab=VG}
C {lab_pin.sym} -1580 -3900 0 0 {name=l304 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -3660 0 0 {name=M40 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1580 -3630 0 0 {name=l305 lab=T2}
C {lab_pin.sym} -1580 -3690 0 0 {name=l306 lab=T1}
C {lab_pin.sym} -1620 -3660 0 0 {name=l307 lab=VG}
C {lab_pin.sym} -1580 -3660 0 0 {name=l308 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -3420 0 0 {name=M41 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1580 -3390 0 0 {name=l309 lab=T3}
C {lab_pin.sym} -1580 -3450 0 0 {name=l310 lab=T2}
C {lab_pin.sym} -1620 -3420 0 0 {name=l311 lab=VG}
C {lab_pin.sym} -1580 -3420 0 0 {name=l312 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -3180 0 0 {name=M42 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1580 -3150 0 0 {name=l313 lab=T4}
C {lab_pin.sym} -1580 -3210 0 0 {name=l314 lab=T3}
C {lab_pin.sym} -1620 -3180 0 0 {name=l315 lab=VG}
C {lab_pin.sym} -1580 -3180 0 0 {name=l316 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -2940 0 0 {name=M43 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1580 -2910 0 0 {name=l317 lab=T5}
C {lab_pin.sym} -1580 -2970 0 0 {name=l318 lab=T4}
C {lab_pin.sym} -1620 -2940 0 0 {name=l319 lab=VG}
C {lab_pin.sym} -1580 -2940 0 0 {name=l320 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -2700 0 0 {name=M44 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1580 -2670 0 0 {name=l321 lab=T6}
C {lab_pin.sym} -1580 -2730 0 0 {name=l322 lab=T5}
C {lab_pin.sym} -1620 -2700 0 0 {name=l323 lab=VG}
C {lab_pin.sym} -1580 -2700 0 0 {name=l324 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -2460 0 0 {name=M45 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1580 -2430 0 0 {name=l325 lab=T7}
C {lab_pin.sym} -1580 -2490 0 0 {name=l326 lab=T6}
C {lab_pin.sym} -1620 -2460 0 0 {name=l327 lab=VG}
C {lab_pin.sym} -1580 -2460 0 0 {name=l328 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -2220 0 0 {name=M46 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1580 -2190 0 0 {name=l329 lab=T8}
C {lab_pin.sym} -1580 -2250 0 0 {name=l330 lab=T7}
C {lab_pin.sym} -1620 -2220 0 0 {name=l331 lab=VG}
C {lab_pin.sym} -1580 -2220 0 0 {name=l332 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -1980 0 0 {name=M47 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1580 -1950 0 0 {name=l333 lab=T9}
C {lab_pin.sym} -1580 -2010 0 0 {name=l334 lab=T8}
C {lab_pin.sym} -1620 -1980 0 0 {name=l335 lab=VG}
C {lab_pin.sym} -1580 -1980 0 0 {name=l336 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -1740 0 0 {name=M48 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1580 -1710 0 0 {name=l337 lab=T10}
C {lab_pin.sym} -1580 -1770 0 0 {name=l338 lab=T9}
C {lab_pin.sym} -1620 -1740 0 0 {name=l339 lab=VG}
C {lab_pin.sym} -1580 -1740 0 0 {name=l340 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -1500 0 0 {name=M49 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1580 -1470 0 0 {name=l341 lab=T11}
C {lab_pin.sym} -1580 -1530 0 0 {name=l342 lab=T10}
C {lab_pin.sym} -1620 -1500 0 0 {name=l343 lab=VG}
C {lab_pin.sym} -1580 -1500 0 0 {name=l344 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -1260 0 0 {name=M50 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1580 -1230 0 0 {name=l345 lab=T12}
C {lab_pin.sym} -1580 -1290 0 0 {name=l346 lab=T11}
C {lab_pin.sym} -1620 -1260 0 0 {name=l347 lab=VG}
C {lab_pin.sym} -1580 -1260 0 0 {name=l348 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -1020 0 0 {name=M51 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1580 -990 0 0 {name=l349 lab=T13}
C {lab_pin.sym} -1580 -1050 0 0 {name=l350 lab=T12}
C {lab_pin.sym} -1620 -1020 0 0 {name=l351 lab=VG}
C {lab_pin.sym} -1580 -1020 0 0 {name=l352 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -780 0 0 {name=M52 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1580 -750 0 0 {name=l353 lab=PAIR}
C {lab_pin.sym} -1580 -810 0 0 {name=l354 lab=T13}
C {lab_pin.sym} -1620 -780 0 0 {name=l355 lab=VG}
C {lab_pin.sym} -1580 -780 0 0 {name=l356 lab=VBAT}
T {W 8 L 8 in deep weak inversion, 3 mV sigma of the trip point at slow_cold; bodies on PAIR, which on VBAT coupled the ramp into LOW} -2000 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -2000 -300 0 0 {name=M27 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1980 -270 0 0 {name=l357 lab=DIODE}
C {lab_pin.sym} -1980 -330 0 0 {name=l358 lab=PAIR}
C {lab_pin.sym} -2020 -300 0 0 {name=l359 lab=A}
C {lab_pin.sym} -1980 -300 0 0 {name=l360 lab=PAIR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1200 -300 0 0 {name=M28 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1180 -270 0 0 {name=l361 lab=LOW}
C {lab_pin.sym} -1180 -330 0 0 {name=l362 lab=PAIR}
C {lab_pin.sym} -1220 -300 0 0 {name=l363 lab=B}
C {lab_pin.sym} -1180 -300 0 0 {name=l364 lab=PAIR}
T {4 to 7 mirror: LOW rises once the B side carries 1.75 times the A side, at A about 26 mV above B at 0 C, half of Vt ln 8; W 1 L 4 so that DIODE follows a starting core} -2000 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -2000 100 0 0 {name=M29 L=4 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1980 70 0 0 {name=l365 lab=DIODE}
C {lab_pin.sym} -1980 130 0 0 {name=l366 lab=VSS}
C {lab_pin.sym} -2020 100 0 0 {name=l367 lab=DIODE}
C {lab_pin.sym} -1980 100 0 0 {name=l368 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1200 100 0 0 {name=M30 L=4 W=1 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1180 70 0 0 {name=l369 lab=LOW}
C {lab_pin.sym} -1180 130 0 0 {name=l370 lab=VSS}
C {lab_pin.sym} -1220 100 0 0 {name=l371 lab=DIODE}
C {lab_pin.sym} -1180 100 0 0 {name=l372 lab=VSS}
T {pulls SNS low while LOW is high; L 4 keeps its leak below 1% of the sense copy in the running state} -1150 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1200 500 0 0 {name=M31 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1180 470 0 0 {name=l373 lab=SNS}
C {lab_pin.sym} -1180 530 0 0 {name=l374 lab=VSS}
C {lab_pin.sym} -1220 500 0 0 {name=l375 lab=LOW}
C {lab_pin.sym} -1180 500 0 0 {name=l376 lab=VSS}
T {supply condition: READY waits while VBAT is below VREF plus the VSG of a weak PMOS stack whose sink follows VBE, about 2.3 V at every corner} 4400 -4200 0 0 0.2 0.2 {}
T {stack of 7 x W 0.42 L 20 on VREF, a fifth of the mirror unit's W/L, so its VSG at the trip is about 1.08 V, 0.14 V below the mirror's at typical} 4400 -4160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -3900 0 0 {name=M78 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -3870 0 0 {name=l377 lab=U1}
C {lab_pin.sym} 4820 -3930 0 0 {name=l378 lab=VBAT}
C {lab_pin.sym} 4780 -3900 0 0 {name=l379 lab=VREF}
C {lab_pin.sym} 4820 -3900 0 0 {name=l380 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -3660 0 0 {name=M79 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -3630 0 0 {name=l381 lab=U2}
C {lab_pin.sym} 4820 -3690 0 0 {name=l382 lab=U1}
C {lab_pin.sym} 4780 -3660 0 0 {name=l383 lab=VREF}
C {lab_pin.sym} 4820 -3660 0 0 {name=l384 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -3420 0 0 {name=M80 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -3390 0 0 {name=l385 lab=U3}
C {lab_pin.sym} 4820 -3450 0 0 {name=l386 lab=U2}
C {lab_pin.sym} 4780 -3420 0 0 {name=l387 lab=VREF}
C {lab_pin.sym} 4820 -3420 0 0 {name=l388 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -3180 0 0 {name=M81 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -3150 0 0 {name=l389 lab=U4}
C {lab_pin.sym} 4820 -3210 0 0 {name=l390 lab=U3}
C {lab_pin.sym} 4780 -3180 0 0 {name=l391 lab=VREF}
C {lab_pin.sym} 4820 -3180 0 0 {name=l392 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -2940 0 0 {name=M82 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -2910 0 0 {name=l393 lab=U5}
C {lab_pin.sym} 4820 -2970 0 0 {name=l394 lab=U4}
C {lab_pin.sym} 4780 -2940 0 0 {name=l395 lab=VREF}
C {lab_pin.sym} 4820 -2940 0 0 {name=l396 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -2700 0 0 {name=M83 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -2670 0 0 {name=l397 lab=U6}
C {lab_pin.sym} 4820 -2730 0 0 {name=l398 lab=U5}
C {lab_pin.sym} 4780 -2700 0 0 {name=l399 lab=VREF}
C {lab_pin.sym} 4820 -2700 0 0 {name=l400 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -2460 0 0 {name=M84 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -2430 0 0 {name=l401 lab=SUPPLY}
C {lab_pin.sym} 4820 -2490 0 0 {name=l402 lab=U6}
C {lab_pin.sym} 4780 -2460 0 0 {name=l403 lab=VREF}
C {lab_pin.sym} 4820 -2460 0 0 {name=l404 lab=VBAT}
T {sink with its gate on E8, in weak inversion: its current rises from ss and 0 C to ff and 70 C as far as the VSG of the stack falls, so the trip stays within about 20 mV over the corners; W 0.42 L 1, the size that flattened the trip among those swept, wider or longer ones did not; E8 and not A, because a gate on the OTA input A moved the calibration of slow_cold sample 12 by 3 mV; W 0.42 L 6 more while UNDER is high, about a sixth, for hysteresis} 4400 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 -200 0 0 {name=M53 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -230 0 0 {name=l433 lab=SUPPLY}
C {lab_pin.sym} 4820 -170 0 0 {name=l434 lab=VSS}
C {lab_pin.sym} 4780 -200 0 0 {name=l435 lab=E8}
C {lab_pin.sym} 4820 -200 0 0 {name=l436 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 -200 0 0 {name=M54 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5220 -230 0 0 {name=l437 lab=HYST}
C {lab_pin.sym} 5220 -170 0 0 {name=l438 lab=HYST2}
C {lab_pin.sym} 5180 -200 0 0 {name=l439 lab=E8}
C {lab_pin.sym} 5220 -200 0 0 {name=l440 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 -440 0 0 {name=M55 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5220 -470 0 0 {name=l441 lab=SUPPLY}
C {lab_pin.sym} 5220 -410 0 0 {name=l442 lab=HYST}
C {lab_pin.sym} 5180 -440 0 0 {name=l443 lab=UNDER}
C {lab_pin.sym} 5220 -440 0 0 {name=l444 lab=VSS}
T {long inverter for the hysteresis switch, limits the crossbar current while SUPPLY passes its threshold} 4400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 200 0 0 {name=M56 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 230 0 0 {name=l445 lab=UNDER}
C {lab_pin.sym} 4820 170 0 0 {name=l446 lab=VBAT}
C {lab_pin.sym} 4780 200 0 0 {name=l447 lab=SUPPLY}
C {lab_pin.sym} 4820 200 0 0 {name=l448 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 440 0 0 {name=M57 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 410 0 0 {name=l449 lab=UNDER}
C {lab_pin.sym} 4820 470 0 0 {name=l450 lab=VSS}
C {lab_pin.sym} 4780 440 0 0 {name=l451 lab=SUPPLY}
C {lab_pin.sym} 4820 440 0 0 {name=l452 lab=VSS}
T {SUPPLY gates the first READY inverter as a NAND with DLY, so READY falls while VBAT is below the trip and comes back as soon as VBAT does; restarting the delay instead held READY at slow_cold until the VREF overshoot of the start-up had decayed, 5.5 ms after the ramp} 4400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 900 0 0 {name=M58 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 870 0 0 {name=l453 lab=NX}
C {lab_pin.sym} 4820 930 0 0 {name=l454 lab=VSS}
C {lab_pin.sym} 4780 900 0 0 {name=l455 lab=SUPPLY}
C {lab_pin.sym} 4820 900 0 0 {name=l456 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5200 900 0 0 {name=M59 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5220 930 0 0 {name=l457 lab=NDLY}
C {lab_pin.sym} 5220 870 0 0 {name=l458 lab=VBAT}
C {lab_pin.sym} 5180 900 0 0 {name=l459 lab=SUPPLY}
C {lab_pin.sym} 5220 900 0 0 {name=l460 lab=VBAT}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 40 0 0 {name=M60 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5220 10 0 0 {name=l464 lab=HYST2}
C {lab_pin.sym} 5220 70 0 0 {name=l465 lab=VSS}
C {lab_pin.sym} 5180 40 0 0 {name=l466 lab=E8}
C {lab_pin.sym} 5220 40 0 0 {name=l467 lab=VSS}
