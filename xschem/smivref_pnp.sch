v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q1 at the centre, Q2 as the eight around it, 16 dummies in the ring} -120 -560 0 0 0.4 0.4 {}
T {one instance a unit so each draws its own mismatch} -120 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=E8}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -400 -400 0 0 {name=QD1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -380 -430 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -420 -400 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -380 -370 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -200 -400 0 0 {name=QD2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -220 -400 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -180 -370 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 -400 0 0 {name=QD3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -20 -400 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 20 -370 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 -400 0 0 {name=QD4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 180 -400 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -370 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 400 -400 0 0 {name=QD5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 420 -370 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -400 -200 0 0 {name=QD6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} -420 -200 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} -380 -170 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -200 -200 0 0 {name=Q2_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l19 lab=E8}
C {lab_pin.sym} -220 -200 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} -180 -170 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 -200 0 0 {name=Q2_2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l22 lab=E8}
C {lab_pin.sym} -20 -200 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -170 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 -200 0 0 {name=Q2_3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l25 lab=E8}
C {lab_pin.sym} 180 -200 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 220 -170 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 400 -200 0 0 {name=QD7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 380 -200 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 420 -170 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -400 0 0 0 {name=QD8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -420 0 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} -380 30 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -200 0 0 0 {name=Q2_4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l34 lab=E8}
C {lab_pin.sym} -220 0 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -180 30 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l37 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 0 0 0 {name=Q2_5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l40 lab=E8}
C {lab_pin.sym} 180 0 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 220 30 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 400 0 0 0 {name=QD9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -400 200 0 0 {name=QD10 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} -420 200 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -380 230 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -200 200 0 0 {name=Q2_6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l49 lab=E8}
C {lab_pin.sym} -220 200 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -180 230 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 200 0 0 {name=Q2_7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l52 lab=E8}
C {lab_pin.sym} -20 200 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 200 0 0 {name=Q2_8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l55 lab=E8}
C {lab_pin.sym} 180 200 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 400 200 0 0 {name=QD11 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -400 400 0 0 {name=QD12 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} -420 400 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} -380 430 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -200 400 0 0 {name=QD13 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} -220 400 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} -180 430 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 400 0 0 {name=QD14 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 20 430 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 400 0 0 {name=QD15 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 220 430 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 400 400 0 0 {name=QD16 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 420 430 0 1 {name=l75 lab=VSS}
