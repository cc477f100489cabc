v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {res_xhigh_po_1p41 units of W 1.41 and L 376, about 555 kohm each at typical, bodies on VSS} -100 -560 0 0 0.4 0.4 {}
T {R1 of 2 units sits mid-row with R2a and R2b interleaved around it and 2 dummies at each end} -100 -510 0 0 0.3 0.3 {}
T {L 376 puts R1 near 1.11 Mohm for 50 nA at 37 C, and the 23 to 2 ratio puts VREF near 1.22 V} -100 -470 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VREF}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=A}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=TOP2}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=B}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=E8}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 0 0 0 {name=RD1 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 120 0 0 0 {name=RD2 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -30 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 120 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 240 0 0 0 {name=R2a_1 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 1 {name=l7 lab=VREF}
C {lab_pin.sym} 240 30 0 1 {name=l8 lab=ra1}
C {lab_pin.sym} 220 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 360 0 0 0 {name=R2b_1 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -30 0 1 {name=l10 lab=TOP2}
C {lab_pin.sym} 360 30 0 1 {name=l11 lab=rb1}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 480 0 0 0 {name=R2b_2 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 1 {name=l13 lab=rb1}
C {lab_pin.sym} 480 30 0 1 {name=l14 lab=rb2}
C {lab_pin.sym} 460 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 0 0 0 {name=R2a_2 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l16 lab=ra1}
C {lab_pin.sym} 600 30 0 1 {name=l17 lab=ra2}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 0 0 0 {name=R2a_3 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 1 {name=l19 lab=ra2}
C {lab_pin.sym} 720 30 0 1 {name=l20 lab=ra3}
C {lab_pin.sym} 700 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 840 0 0 0 {name=R2b_3 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 1 {name=l22 lab=rb2}
C {lab_pin.sym} 840 30 0 1 {name=l23 lab=rb3}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 0 0 0 {name=R2b_4 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 1 {name=l25 lab=rb3}
C {lab_pin.sym} 960 30 0 1 {name=l26 lab=rb4}
C {lab_pin.sym} 940 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1080 0 0 0 {name=R2a_4 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l28 lab=ra3}
C {lab_pin.sym} 1080 30 0 1 {name=l29 lab=ra4}
C {lab_pin.sym} 1060 0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 0 0 0 {name=R2a_5 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l31 lab=ra4}
C {lab_pin.sym} 1200 30 0 1 {name=l32 lab=ra5}
C {lab_pin.sym} 1180 0 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1320 0 0 0 {name=R2b_5 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l34 lab=rb4}
C {lab_pin.sym} 1320 30 0 1 {name=l35 lab=rb5}
C {lab_pin.sym} 1300 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1440 0 0 0 {name=R2b_6 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -30 0 1 {name=l37 lab=rb5}
C {lab_pin.sym} 1440 30 0 1 {name=l38 lab=rb6}
C {lab_pin.sym} 1420 0 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1560 0 0 0 {name=R2a_6 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l40 lab=ra5}
C {lab_pin.sym} 1560 30 0 1 {name=l41 lab=ra6}
C {lab_pin.sym} 1540 0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 200 0 0 {name=R2a_7 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l43 lab=ra6}
C {lab_pin.sym} 0 230 0 1 {name=l44 lab=ra7}
C {lab_pin.sym} -20 200 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 120 200 0 0 {name=R2b_7 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 120 170 0 1 {name=l46 lab=rb6}
C {lab_pin.sym} 120 230 0 1 {name=l47 lab=rb7}
C {lab_pin.sym} 100 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 240 200 0 0 {name=R2b_8 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 240 170 0 1 {name=l49 lab=rb7}
C {lab_pin.sym} 240 230 0 1 {name=l50 lab=rb8}
C {lab_pin.sym} 220 200 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 360 200 0 0 {name=R2a_8 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 360 170 0 1 {name=l52 lab=ra7}
C {lab_pin.sym} 360 230 0 1 {name=l53 lab=ra8}
C {lab_pin.sym} 340 200 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 480 200 0 0 {name=R2a_9 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 480 170 0 1 {name=l55 lab=ra8}
C {lab_pin.sym} 480 230 0 1 {name=l56 lab=ra9}
C {lab_pin.sym} 460 200 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 200 0 0 {name=R2b_9 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l58 lab=rb8}
C {lab_pin.sym} 600 230 0 1 {name=l59 lab=rb9}
C {lab_pin.sym} 580 200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 200 0 0 {name=R2b_10 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 720 170 0 1 {name=l61 lab=rb9}
C {lab_pin.sym} 720 230 0 1 {name=l62 lab=rb10}
C {lab_pin.sym} 700 200 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 840 200 0 0 {name=R2a_10 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 840 170 0 1 {name=l64 lab=ra9}
C {lab_pin.sym} 840 230 0 1 {name=l65 lab=ra10}
C {lab_pin.sym} 820 200 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 200 0 0 {name=R2a_11 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 960 170 0 1 {name=l67 lab=ra10}
C {lab_pin.sym} 960 230 0 1 {name=l68 lab=ra11}
C {lab_pin.sym} 940 200 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1080 200 0 0 {name=R2b_11 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 170 0 1 {name=l70 lab=rb10}
C {lab_pin.sym} 1080 230 0 1 {name=l71 lab=rb11}
C {lab_pin.sym} 1060 200 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 200 0 0 {name=R2b_12 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l73 lab=rb11}
C {lab_pin.sym} 1200 230 0 1 {name=l74 lab=rb12}
C {lab_pin.sym} 1180 200 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1320 200 0 0 {name=R1_1 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 170 0 1 {name=l76 lab=B}
C {lab_pin.sym} 1320 230 0 1 {name=l77 lab=r11}
C {lab_pin.sym} 1300 200 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1440 200 0 0 {name=R1_2 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 170 0 1 {name=l79 lab=r11}
C {lab_pin.sym} 1440 230 0 1 {name=l80 lab=E8}
C {lab_pin.sym} 1420 200 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1560 200 0 0 {name=R2a_12 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 170 0 1 {name=l82 lab=ra11}
C {lab_pin.sym} 1560 230 0 1 {name=l83 lab=ra12}
C {lab_pin.sym} 1540 200 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 400 0 0 {name=R2b_13 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l85 lab=rb12}
C {lab_pin.sym} 0 430 0 1 {name=l86 lab=rb13}
C {lab_pin.sym} -20 400 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 120 400 0 0 {name=R2a_13 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 120 370 0 1 {name=l88 lab=ra12}
C {lab_pin.sym} 120 430 0 1 {name=l89 lab=ra13}
C {lab_pin.sym} 100 400 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 240 400 0 0 {name=R2a_14 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 240 370 0 1 {name=l91 lab=ra13}
C {lab_pin.sym} 240 430 0 1 {name=l92 lab=ra14}
C {lab_pin.sym} 220 400 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 360 400 0 0 {name=R2b_14 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 360 370 0 1 {name=l94 lab=rb13}
C {lab_pin.sym} 360 430 0 1 {name=l95 lab=rb14}
C {lab_pin.sym} 340 400 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 480 400 0 0 {name=R2b_15 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 480 370 0 1 {name=l97 lab=rb14}
C {lab_pin.sym} 480 430 0 1 {name=l98 lab=rb15}
C {lab_pin.sym} 460 400 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 400 0 0 {name=R2a_15 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 1 {name=l100 lab=ra14}
C {lab_pin.sym} 600 430 0 1 {name=l101 lab=ra15}
C {lab_pin.sym} 580 400 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 400 0 0 {name=R2a_16 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 720 370 0 1 {name=l103 lab=ra15}
C {lab_pin.sym} 720 430 0 1 {name=l104 lab=ra16}
C {lab_pin.sym} 700 400 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 840 400 0 0 {name=R2b_16 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 840 370 0 1 {name=l106 lab=rb15}
C {lab_pin.sym} 840 430 0 1 {name=l107 lab=rb16}
C {lab_pin.sym} 820 400 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 400 0 0 {name=R2b_17 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 960 370 0 1 {name=l109 lab=rb16}
C {lab_pin.sym} 960 430 0 1 {name=l110 lab=rb17}
C {lab_pin.sym} 940 400 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1080 400 0 0 {name=R2a_17 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 370 0 1 {name=l112 lab=ra16}
C {lab_pin.sym} 1080 430 0 1 {name=l113 lab=ra17}
C {lab_pin.sym} 1060 400 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 400 0 0 {name=R2a_18 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 1 {name=l115 lab=ra17}
C {lab_pin.sym} 1200 430 0 1 {name=l116 lab=ra18}
C {lab_pin.sym} 1180 400 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1320 400 0 0 {name=R2b_18 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 370 0 1 {name=l118 lab=rb17}
C {lab_pin.sym} 1320 430 0 1 {name=l119 lab=rb18}
C {lab_pin.sym} 1300 400 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1440 400 0 0 {name=R2b_19 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 370 0 1 {name=l121 lab=rb18}
C {lab_pin.sym} 1440 430 0 1 {name=l122 lab=rb19}
C {lab_pin.sym} 1420 400 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1560 400 0 0 {name=R2a_19 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 370 0 1 {name=l124 lab=ra18}
C {lab_pin.sym} 1560 430 0 1 {name=l125 lab=ra19}
C {lab_pin.sym} 1540 400 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 600 0 0 {name=R2a_20 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l127 lab=ra19}
C {lab_pin.sym} 0 630 0 1 {name=l128 lab=ra20}
C {lab_pin.sym} -20 600 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 120 600 0 0 {name=R2b_20 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 120 570 0 1 {name=l130 lab=rb19}
C {lab_pin.sym} 120 630 0 1 {name=l131 lab=rb20}
C {lab_pin.sym} 100 600 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 240 600 0 0 {name=R2b_21 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 240 570 0 1 {name=l133 lab=rb20}
C {lab_pin.sym} 240 630 0 1 {name=l134 lab=rb21}
C {lab_pin.sym} 220 600 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 360 600 0 0 {name=R2a_21 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 360 570 0 1 {name=l136 lab=ra20}
C {lab_pin.sym} 360 630 0 1 {name=l137 lab=ra21}
C {lab_pin.sym} 340 600 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 480 600 0 0 {name=R2a_22 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 480 570 0 1 {name=l139 lab=ra21}
C {lab_pin.sym} 480 630 0 1 {name=l140 lab=ra22}
C {lab_pin.sym} 460 600 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 600 0 0 {name=R2b_22 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 1 {name=l142 lab=rb21}
C {lab_pin.sym} 600 630 0 1 {name=l143 lab=rb22}
C {lab_pin.sym} 580 600 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 600 0 0 {name=R2b_23 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 720 570 0 1 {name=l145 lab=rb22}
C {lab_pin.sym} 720 630 0 1 {name=l146 lab=B}
C {lab_pin.sym} 700 600 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 840 600 0 0 {name=R2a_23 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 840 570 0 1 {name=l148 lab=ra22}
C {lab_pin.sym} 840 630 0 1 {name=l149 lab=A}
C {lab_pin.sym} 820 600 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 600 0 0 {name=RD3 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 960 570 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 960 630 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 940 600 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1080 600 0 0 {name=RD4 L=376 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 570 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 1080 630 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1060 600 0 0 {name=l156 lab=VSS}
