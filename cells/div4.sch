v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -140 0 0 {name=p1 lab=CK}
C {ipin.sym} 0 -120 0 0 {name=p2 lab=RST}
C {opin.sym} 0 -100 0 0 {name=p3 lab=DIV}
C {iopin.sym} 0 -80 0 0 {name=p4 lab=VDDP}
C {iopin.sym} 0 -60 0 0 {name=p5 lab=VSS}
C {sym/nfet.sym} 200 0 0 0 {name=MRSTN w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=RST_N}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sym/pfet.sym} 440 0 0 0 {name=MRSTP w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l5 lab=RST_N}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=RST}
C {lab_pin.sym} 460 30 0 0 {name=l7 lab=VDDP}
C {lab_pin.sym} 460 0 0 0 {name=l8 lab=VDDP}
C {sym/nfet.sym} 680 0 0 0 {name=MKAAN w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=CK_N_A}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 700 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=VSS}
C {sym/pfet.sym} 920 0 0 0 {name=MKAAP w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l13 lab=CK_N_A}
C {lab_pin.sym} 900 0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 940 30 0 0 {name=l15 lab=VDDP}
C {lab_pin.sym} 940 0 0 0 {name=l16 lab=VDDP}
C {sym/nfet.sym} 1160 0 0 0 {name=MKABN w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l17 lab=CK_P_A}
C {lab_pin.sym} 1140 0 0 0 {name=l18 lab=CK_N_A}
C {lab_pin.sym} 1180 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=VSS}
C {sym/pfet.sym} 1400 0 0 0 {name=MKABP w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l21 lab=CK_P_A}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=CK_N_A}
C {lab_pin.sym} 1420 30 0 0 {name=l23 lab=VDDP}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=VDDP}
C {sym/nfet.sym} 200 200 0 0 {name=MGA1N w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=D_A}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=CK_N_A}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=M1_A}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=VSS}
C {sym/pfet.sym} 440 200 0 0 {name=MGA1P w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l29 lab=D_A}
C {lab_pin.sym} 420 200 0 0 {name=l30 lab=CK_P_A}
C {lab_pin.sym} 460 230 0 0 {name=l31 lab=M1_A}
C {lab_pin.sym} 460 200 0 0 {name=l32 lab=VDDP}
C {sym/nfet.sym} 680 200 0 0 {name=MNA1 w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l33 lab=M2_A}
C {lab_pin.sym} 660 200 0 0 {name=l34 lab=M1_A}
C {lab_pin.sym} 700 230 0 0 {name=l35 lab=NAND_A}
C {lab_pin.sym} 700 200 0 0 {name=l36 lab=VSS}
C {sym/nfet.sym} 920 200 0 0 {name=MNA2 w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l37 lab=NAND_A}
C {lab_pin.sym} 900 200 0 0 {name=l38 lab=RST_N}
C {lab_pin.sym} 940 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 940 200 0 0 {name=l40 lab=VSS}
C {sym/pfet.sym} 1160 200 0 0 {name=MPA1 w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l41 lab=M2_A}
C {lab_pin.sym} 1140 200 0 0 {name=l42 lab=M1_A}
C {lab_pin.sym} 1180 230 0 0 {name=l43 lab=VDDP}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=VDDP}
C {sym/pfet.sym} 1400 200 0 0 {name=MPA2 w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l45 lab=M2_A}
C {lab_pin.sym} 1380 200 0 0 {name=l46 lab=RST_N}
C {lab_pin.sym} 1420 230 0 0 {name=l47 lab=VDDP}
C {lab_pin.sym} 1420 200 0 0 {name=l48 lab=VDDP}
C {sym/nfet.sym} 200 400 0 0 {name=MFAAN w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=M3_A}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=M2_A}
C {lab_pin.sym} 220 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=VSS}
C {sym/pfet.sym} 440 400 0 0 {name=MFAAP w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l53 lab=M3_A}
C {lab_pin.sym} 420 400 0 0 {name=l54 lab=M2_A}
C {lab_pin.sym} 460 430 0 0 {name=l55 lab=VDDP}
C {lab_pin.sym} 460 400 0 0 {name=l56 lab=VDDP}
C {sym/nfet.sym} 680 400 0 0 {name=MGA2N w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l57 lab=M3_A}
C {lab_pin.sym} 660 400 0 0 {name=l58 lab=CK_P_A}
C {lab_pin.sym} 700 430 0 0 {name=l59 lab=M1_A}
C {lab_pin.sym} 700 400 0 0 {name=l60 lab=VSS}
C {sym/pfet.sym} 920 400 0 0 {name=MGA2P w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 0 {name=l61 lab=M3_A}
C {lab_pin.sym} 900 400 0 0 {name=l62 lab=CK_N_A}
C {lab_pin.sym} 940 430 0 0 {name=l63 lab=M1_A}
C {lab_pin.sym} 940 400 0 0 {name=l64 lab=VDDP}
C {sym/nfet.sym} 1160 400 0 0 {name=MGA3N w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l65 lab=M2_A}
C {lab_pin.sym} 1140 400 0 0 {name=l66 lab=CK_P_A}
C {lab_pin.sym} 1180 430 0 0 {name=l67 lab=S1_A}
C {lab_pin.sym} 1180 400 0 0 {name=l68 lab=VSS}
C {sym/pfet.sym} 1400 400 0 0 {name=MGA3P w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l69 lab=M2_A}
C {lab_pin.sym} 1380 400 0 0 {name=l70 lab=CK_N_A}
C {lab_pin.sym} 1420 430 0 0 {name=l71 lab=S1_A}
C {lab_pin.sym} 1420 400 0 0 {name=l72 lab=VDDP}
C {sym/nfet.sym} 200 600 0 0 {name=MNA3 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=HALF}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=S1_A}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=VSS}
C {sym/nfet.sym} 440 600 0 0 {name=MNA4 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l77 lab=HALF}
C {lab_pin.sym} 420 600 0 0 {name=l78 lab=RST}
C {lab_pin.sym} 460 630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 460 600 0 0 {name=l80 lab=VSS}
C {sym/pfet.sym} 680 600 0 0 {name=MPA3 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l81 lab=NOR_A}
C {lab_pin.sym} 660 600 0 0 {name=l82 lab=RST}
C {lab_pin.sym} 700 630 0 0 {name=l83 lab=VDDP}
C {lab_pin.sym} 700 600 0 0 {name=l84 lab=VDDP}
C {sym/pfet.sym} 920 600 0 0 {name=MPA4 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 570 0 0 {name=l85 lab=HALF}
C {lab_pin.sym} 900 600 0 0 {name=l86 lab=S1_A}
C {lab_pin.sym} 940 630 0 0 {name=l87 lab=NOR_A}
C {lab_pin.sym} 940 600 0 0 {name=l88 lab=VDDP}
C {sym/nfet.sym} 1160 600 0 0 {name=MFABN w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l89 lab=D_A}
C {lab_pin.sym} 1140 600 0 0 {name=l90 lab=HALF}
C {lab_pin.sym} 1180 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l92 lab=VSS}
C {sym/pfet.sym} 1400 600 0 0 {name=MFABP w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l93 lab=D_A}
C {lab_pin.sym} 1380 600 0 0 {name=l94 lab=HALF}
C {lab_pin.sym} 1420 630 0 0 {name=l95 lab=VDDP}
C {lab_pin.sym} 1420 600 0 0 {name=l96 lab=VDDP}
C {sym/nfet.sym} 200 800 0 0 {name=MGA4N w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l97 lab=D_A}
C {lab_pin.sym} 180 800 0 0 {name=l98 lab=CK_N_A}
C {lab_pin.sym} 220 830 0 0 {name=l99 lab=S1_A}
C {lab_pin.sym} 220 800 0 0 {name=l100 lab=VSS}
C {sym/pfet.sym} 440 800 0 0 {name=MGA4P w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=l101 lab=D_A}
C {lab_pin.sym} 420 800 0 0 {name=l102 lab=CK_P_A}
C {lab_pin.sym} 460 830 0 0 {name=l103 lab=S1_A}
C {lab_pin.sym} 460 800 0 0 {name=l104 lab=VDDP}
C {sym/nfet.sym} 680 800 0 0 {name=MKBAN w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l105 lab=CK_N_B}
C {lab_pin.sym} 660 800 0 0 {name=l106 lab=HALF}
C {lab_pin.sym} 700 830 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 700 800 0 0 {name=l108 lab=VSS}
C {sym/pfet.sym} 920 800 0 0 {name=MKBAP w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 770 0 0 {name=l109 lab=CK_N_B}
C {lab_pin.sym} 900 800 0 0 {name=l110 lab=HALF}
C {lab_pin.sym} 940 830 0 0 {name=l111 lab=VDDP}
C {lab_pin.sym} 940 800 0 0 {name=l112 lab=VDDP}
C {sym/nfet.sym} 1160 800 0 0 {name=MKBBN w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 770 0 0 {name=l113 lab=CK_P_B}
C {lab_pin.sym} 1140 800 0 0 {name=l114 lab=CK_N_B}
C {lab_pin.sym} 1180 830 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1180 800 0 0 {name=l116 lab=VSS}
C {sym/pfet.sym} 1400 800 0 0 {name=MKBBP w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l117 lab=CK_P_B}
C {lab_pin.sym} 1380 800 0 0 {name=l118 lab=CK_N_B}
C {lab_pin.sym} 1420 830 0 0 {name=l119 lab=VDDP}
C {lab_pin.sym} 1420 800 0 0 {name=l120 lab=VDDP}
C {sym/nfet.sym} 200 1000 0 0 {name=MGB1N w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l121 lab=D_B}
C {lab_pin.sym} 180 1000 0 0 {name=l122 lab=CK_N_B}
C {lab_pin.sym} 220 1030 0 0 {name=l123 lab=M1_B}
C {lab_pin.sym} 220 1000 0 0 {name=l124 lab=VSS}
C {sym/pfet.sym} 440 1000 0 0 {name=MGB1P w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 970 0 0 {name=l125 lab=D_B}
C {lab_pin.sym} 420 1000 0 0 {name=l126 lab=CK_P_B}
C {lab_pin.sym} 460 1030 0 0 {name=l127 lab=M1_B}
C {lab_pin.sym} 460 1000 0 0 {name=l128 lab=VDDP}
C {sym/nfet.sym} 680 1000 0 0 {name=MNB1 w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 970 0 0 {name=l129 lab=M2_B}
C {lab_pin.sym} 660 1000 0 0 {name=l130 lab=M1_B}
C {lab_pin.sym} 700 1030 0 0 {name=l131 lab=NAND_B}
C {lab_pin.sym} 700 1000 0 0 {name=l132 lab=VSS}
C {sym/nfet.sym} 920 1000 0 0 {name=MNB2 w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 970 0 0 {name=l133 lab=NAND_B}
C {lab_pin.sym} 900 1000 0 0 {name=l134 lab=RST_N}
C {lab_pin.sym} 940 1030 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 940 1000 0 0 {name=l136 lab=VSS}
C {sym/pfet.sym} 1160 1000 0 0 {name=MPB1 w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 970 0 0 {name=l137 lab=M2_B}
C {lab_pin.sym} 1140 1000 0 0 {name=l138 lab=M1_B}
C {lab_pin.sym} 1180 1030 0 0 {name=l139 lab=VDDP}
C {lab_pin.sym} 1180 1000 0 0 {name=l140 lab=VDDP}
C {sym/pfet.sym} 1400 1000 0 0 {name=MPB2 w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l141 lab=M2_B}
C {lab_pin.sym} 1380 1000 0 0 {name=l142 lab=RST_N}
C {lab_pin.sym} 1420 1030 0 0 {name=l143 lab=VDDP}
C {lab_pin.sym} 1420 1000 0 0 {name=l144 lab=VDDP}
C {sym/nfet.sym} 200 1200 0 0 {name=MFBAN w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l145 lab=M3_B}
C {lab_pin.sym} 180 1200 0 0 {name=l146 lab=M2_B}
C {lab_pin.sym} 220 1230 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l148 lab=VSS}
C {sym/pfet.sym} 440 1200 0 0 {name=MFBAP w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l149 lab=M3_B}
C {lab_pin.sym} 420 1200 0 0 {name=l150 lab=M2_B}
C {lab_pin.sym} 460 1230 0 0 {name=l151 lab=VDDP}
C {lab_pin.sym} 460 1200 0 0 {name=l152 lab=VDDP}
C {sym/nfet.sym} 680 1200 0 0 {name=MGB2N w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l153 lab=M3_B}
C {lab_pin.sym} 660 1200 0 0 {name=l154 lab=CK_P_B}
C {lab_pin.sym} 700 1230 0 0 {name=l155 lab=M1_B}
C {lab_pin.sym} 700 1200 0 0 {name=l156 lab=VSS}
C {sym/pfet.sym} 920 1200 0 0 {name=MGB2P w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1170 0 0 {name=l157 lab=M3_B}
C {lab_pin.sym} 900 1200 0 0 {name=l158 lab=CK_N_B}
C {lab_pin.sym} 940 1230 0 0 {name=l159 lab=M1_B}
C {lab_pin.sym} 940 1200 0 0 {name=l160 lab=VDDP}
C {sym/nfet.sym} 1160 1200 0 0 {name=MGB3N w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1170 0 0 {name=l161 lab=M2_B}
C {lab_pin.sym} 1140 1200 0 0 {name=l162 lab=CK_P_B}
C {lab_pin.sym} 1180 1230 0 0 {name=l163 lab=S1_B}
C {lab_pin.sym} 1180 1200 0 0 {name=l164 lab=VSS}
C {sym/pfet.sym} 1400 1200 0 0 {name=MGB3P w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l165 lab=M2_B}
C {lab_pin.sym} 1380 1200 0 0 {name=l166 lab=CK_N_B}
C {lab_pin.sym} 1420 1230 0 0 {name=l167 lab=S1_B}
C {lab_pin.sym} 1420 1200 0 0 {name=l168 lab=VDDP}
C {sym/nfet.sym} 200 1400 0 0 {name=MNB3 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l169 lab=QUARTER}
C {lab_pin.sym} 180 1400 0 0 {name=l170 lab=S1_B}
C {lab_pin.sym} 220 1430 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 220 1400 0 0 {name=l172 lab=VSS}
C {sym/nfet.sym} 440 1400 0 0 {name=MNB4 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1370 0 0 {name=l173 lab=QUARTER}
C {lab_pin.sym} 420 1400 0 0 {name=l174 lab=RST}
C {lab_pin.sym} 460 1430 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 460 1400 0 0 {name=l176 lab=VSS}
C {sym/pfet.sym} 680 1400 0 0 {name=MPB3 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1370 0 0 {name=l177 lab=NOR_B}
C {lab_pin.sym} 660 1400 0 0 {name=l178 lab=RST}
C {lab_pin.sym} 700 1430 0 0 {name=l179 lab=VDDP}
C {lab_pin.sym} 700 1400 0 0 {name=l180 lab=VDDP}
C {sym/pfet.sym} 920 1400 0 0 {name=MPB4 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1370 0 0 {name=l181 lab=QUARTER}
C {lab_pin.sym} 900 1400 0 0 {name=l182 lab=S1_B}
C {lab_pin.sym} 940 1430 0 0 {name=l183 lab=NOR_B}
C {lab_pin.sym} 940 1400 0 0 {name=l184 lab=VDDP}
C {sym/nfet.sym} 1160 1400 0 0 {name=MFBBN w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1370 0 0 {name=l185 lab=D_B}
C {lab_pin.sym} 1140 1400 0 0 {name=l186 lab=QUARTER}
C {lab_pin.sym} 1180 1430 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1180 1400 0 0 {name=l188 lab=VSS}
C {sym/pfet.sym} 1400 1400 0 0 {name=MFBBP w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l189 lab=D_B}
C {lab_pin.sym} 1380 1400 0 0 {name=l190 lab=QUARTER}
C {lab_pin.sym} 1420 1430 0 0 {name=l191 lab=VDDP}
C {lab_pin.sym} 1420 1400 0 0 {name=l192 lab=VDDP}
C {sym/nfet.sym} 200 1600 0 0 {name=MGB4N w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l193 lab=D_B}
C {lab_pin.sym} 180 1600 0 0 {name=l194 lab=CK_N_B}
C {lab_pin.sym} 220 1630 0 0 {name=l195 lab=S1_B}
C {lab_pin.sym} 220 1600 0 0 {name=l196 lab=VSS}
C {sym/pfet.sym} 440 1600 0 0 {name=MGB4P w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1570 0 0 {name=l197 lab=D_B}
C {lab_pin.sym} 420 1600 0 0 {name=l198 lab=CK_P_B}
C {lab_pin.sym} 460 1630 0 0 {name=l199 lab=S1_B}
C {lab_pin.sym} 460 1600 0 0 {name=l200 lab=VDDP}
C {sym/nfet.sym} 680 1600 0 0 {name=MDIVN w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1570 0 0 {name=l201 lab=DIV}
C {lab_pin.sym} 660 1600 0 0 {name=l202 lab=D_B}
C {lab_pin.sym} 700 1630 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 700 1600 0 0 {name=l204 lab=VSS}
C {sym/pfet.sym} 920 1600 0 0 {name=MDIVP w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1570 0 0 {name=l205 lab=DIV}
C {lab_pin.sym} 900 1600 0 0 {name=l206 lab=D_B}
C {lab_pin.sym} 940 1630 0 0 {name=l207 lab=VDDP}
C {lab_pin.sym} 940 1600 0 0 {name=l208 lab=VDDP}
T {nand and nor both force the reset state, so RST holds on either clock phase} 880 120 0 0 0.2 0.2 {}
T {feedback switches at minimum width} 640 320 0 0 0.2 0.2 {}
T {separate output inverter keeps the counter load off the toggle loop} 640 1520 0 0 0.2 0.2 {}
