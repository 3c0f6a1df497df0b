v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=RBL}
C {ipin.sym} 0 -280 0 0 {name=p2 lab=WLEN}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=PRE_N}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=TMODE}
C {ipin.sym} 0 -220 0 0 {name=p5 lab=RD}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=RWL}
C {opin.sym} 0 -180 0 0 {name=p7 lab=TRIP}
C {opin.sym} 0 -160 0 0 {name=p8 lab=SE}
C {opin.sym} 0 -140 0 0 {name=p9 lab=RWLEN}
C {opin.sym} 0 -120 0 0 {name=p10 lab=RPRE_N}
C {opin.sym} 0 -100 0 0 {name=p11 lab=RBLOK}
C {iopin.sym} 0 -80 0 0 {name=p12 lab=VDDP}
C {iopin.sym} 0 -60 0 0 {name=p13 lab=VSS}
C {sym/nfet.sym} 200 0 0 0 {name=MTN w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=TRIP_X}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=RBL}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sym/pfet.sym} 440 0 0 0 {name=MTP w=4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l5 lab=TRIP_X}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=RBL}
C {lab_pin.sym} 460 30 0 0 {name=l7 lab=VDDP}
C {lab_pin.sym} 460 0 0 0 {name=l8 lab=VDDP}
C {sym/nfet.sym} 680 0 0 0 {name=MB1N w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=TRIP_N}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=TRIP_X}
C {lab_pin.sym} 700 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=VSS}
C {sym/pfet.sym} 920 0 0 0 {name=MB1P w=1.2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l13 lab=TRIP_N}
C {lab_pin.sym} 900 0 0 0 {name=l14 lab=TRIP_X}
C {lab_pin.sym} 940 30 0 0 {name=l15 lab=VDDP}
C {lab_pin.sym} 940 0 0 0 {name=l16 lab=VDDP}
C {sym/nfet.sym} 1160 0 0 0 {name=MB2N w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l17 lab=TRIP}
C {lab_pin.sym} 1140 0 0 0 {name=l18 lab=TRIP_N}
C {lab_pin.sym} 1180 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=VSS}
C {sym/pfet.sym} 1400 0 0 0 {name=MB2P w=1.2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l21 lab=TRIP}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=TRIP_N}
C {lab_pin.sym} 1420 30 0 0 {name=l23 lab=VDDP}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=VDDP}
C {sym/nfet.sym} 200 200 0 0 {name=MLN1 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=ENABLE_N}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=RD}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=VSS}
C {sym/nfet.sym} 440 200 0 0 {name=MLN2 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l29 lab=ENABLE_N}
C {lab_pin.sym} 420 200 0 0 {name=l30 lab=TMODE}
C {lab_pin.sym} 460 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 460 200 0 0 {name=l32 lab=VSS}
C {sym/pfet.sym} 680 200 0 0 {name=MLP1 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l33 lab=ENABLE_1}
C {lab_pin.sym} 660 200 0 0 {name=l34 lab=RD}
C {lab_pin.sym} 700 230 0 0 {name=l35 lab=VDDP}
C {lab_pin.sym} 700 200 0 0 {name=l36 lab=VDDP}
C {sym/pfet.sym} 920 200 0 0 {name=MLP2 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l37 lab=ENABLE_N}
C {lab_pin.sym} 900 200 0 0 {name=l38 lab=TMODE}
C {lab_pin.sym} 940 230 0 0 {name=l39 lab=ENABLE_1}
C {lab_pin.sym} 940 200 0 0 {name=l40 lab=VDDP}
C {sym/nfet.sym} 1160 200 0 0 {name=MLN w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l41 lab=ENABLE}
C {lab_pin.sym} 1140 200 0 0 {name=l42 lab=ENABLE_N}
C {lab_pin.sym} 1180 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=VSS}
C {sym/pfet.sym} 1400 200 0 0 {name=MLP w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l45 lab=ENABLE}
C {lab_pin.sym} 1380 200 0 0 {name=l46 lab=ENABLE_N}
C {lab_pin.sym} 1420 230 0 0 {name=l47 lab=VDDP}
C {lab_pin.sym} 1420 200 0 0 {name=l48 lab=VDDP}
C {sym/nfet.sym} 200 400 0 0 {name=MSN1 w=4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=SE_N}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=TRIP_X}
C {lab_pin.sym} 220 430 0 0 {name=l51 lab=SE_X}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=VSS}
C {sym/nfet.sym} 440 400 0 0 {name=MSN2 w=4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l53 lab=SE_X}
C {lab_pin.sym} 420 400 0 0 {name=l54 lab=ENABLE}
C {lab_pin.sym} 460 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 460 400 0 0 {name=l56 lab=VSS}
C {sym/pfet.sym} 680 400 0 0 {name=MSP1 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l57 lab=SE_N}
C {lab_pin.sym} 660 400 0 0 {name=l58 lab=TRIP_X}
C {lab_pin.sym} 700 430 0 0 {name=l59 lab=VDDP}
C {lab_pin.sym} 700 400 0 0 {name=l60 lab=VDDP}
C {sym/pfet.sym} 920 400 0 0 {name=MSP2 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 0 {name=l61 lab=SE_N}
C {lab_pin.sym} 900 400 0 0 {name=l62 lab=ENABLE}
C {lab_pin.sym} 940 430 0 0 {name=l63 lab=VDDP}
C {lab_pin.sym} 940 400 0 0 {name=l64 lab=VDDP}
C {sym/nfet.sym} 1160 400 0 0 {name=MEN w=3u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l65 lab=SE}
C {lab_pin.sym} 1140 400 0 0 {name=l66 lab=SE_N}
C {lab_pin.sym} 1180 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l68 lab=VSS}
C {sym/pfet.sym} 1400 400 0 0 {name=MEP w=8u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l69 lab=SE}
C {lab_pin.sym} 1380 400 0 0 {name=l70 lab=SE_N}
C {lab_pin.sym} 1420 430 0 0 {name=l71 lab=VDDP}
C {lab_pin.sym} 1420 400 0 0 {name=l72 lab=VDDP}
C {sym/nfet.sym} 200 600 0 0 {name=MKN1 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=RBLOK_N}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=RBL}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=RBLOK_X}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=VSS}
C {sym/nfet.sym} 440 600 0 0 {name=MKN2 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l77 lab=RBLOK_X}
C {lab_pin.sym} 420 600 0 0 {name=l78 lab=RBL}
C {lab_pin.sym} 460 630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 460 600 0 0 {name=l80 lab=VSS}
C {sym/nfet.sym} 680 600 0 0 {name=MKN3 w=1.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l81 lab=VDDP}
C {lab_pin.sym} 660 600 0 0 {name=l82 lab=RBLOK_N}
C {lab_pin.sym} 700 630 0 0 {name=l83 lab=RBLOK_X}
C {lab_pin.sym} 700 600 0 0 {name=l84 lab=VSS}
C {sym/pfet.sym} 920 600 0 0 {name=MKP1 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 570 0 0 {name=l85 lab=RBLOK_N}
C {lab_pin.sym} 900 600 0 0 {name=l86 lab=RBL}
C {lab_pin.sym} 940 630 0 0 {name=l87 lab=RBLOK_Y}
C {lab_pin.sym} 940 600 0 0 {name=l88 lab=VDDP}
C {sym/pfet.sym} 1160 600 0 0 {name=MKP2 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l89 lab=RBLOK_Y}
C {lab_pin.sym} 1140 600 0 0 {name=l90 lab=RBL}
C {lab_pin.sym} 1180 630 0 0 {name=l91 lab=VDDP}
C {lab_pin.sym} 1180 600 0 0 {name=l92 lab=VDDP}
C {sym/pfet.sym} 1400 600 0 0 {name=MKP3 w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1380 600 0 0 {name=l94 lab=RBLOK_N}
C {lab_pin.sym} 1420 630 0 0 {name=l95 lab=RBLOK_Y}
C {lab_pin.sym} 1420 600 0 0 {name=l96 lab=VDDP}
C {sym/nfet.sym} 200 800 0 0 {name=MON w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l97 lab=RBLOK}
C {lab_pin.sym} 180 800 0 0 {name=l98 lab=RBLOK_N}
C {lab_pin.sym} 220 830 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l100 lab=VSS}
C {sym/pfet.sym} 440 800 0 0 {name=MOP w=1.2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=l101 lab=RBLOK}
C {lab_pin.sym} 420 800 0 0 {name=l102 lab=RBLOK_N}
C {lab_pin.sym} 460 830 0 0 {name=l103 lab=VDDP}
C {lab_pin.sym} 460 800 0 0 {name=l104 lab=VDDP}
C {sym/nfet.sym} 680 800 0 0 {name=MMN w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l105 lab=TMODE_N}
C {lab_pin.sym} 660 800 0 0 {name=l106 lab=TMODE}
C {lab_pin.sym} 700 830 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 700 800 0 0 {name=l108 lab=VSS}
C {sym/pfet.sym} 920 800 0 0 {name=MMP w=1.8u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 770 0 0 {name=l109 lab=TMODE_N}
C {lab_pin.sym} 900 800 0 0 {name=l110 lab=TMODE}
C {lab_pin.sym} 940 830 0 0 {name=l111 lab=VDDP}
C {lab_pin.sym} 940 800 0 0 {name=l112 lab=VDDP}
C {sym/nfet.sym} 1160 800 0 0 {name=MRN w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 770 0 0 {name=l113 lab=PRE}
C {lab_pin.sym} 1140 800 0 0 {name=l114 lab=PRE_N}
C {lab_pin.sym} 1180 830 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1180 800 0 0 {name=l116 lab=VSS}
C {sym/pfet.sym} 1400 800 0 0 {name=MRP w=1.2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l117 lab=PRE}
C {lab_pin.sym} 1380 800 0 0 {name=l118 lab=PRE_N}
C {lab_pin.sym} 1420 830 0 0 {name=l119 lab=VDDP}
C {lab_pin.sym} 1420 800 0 0 {name=l120 lab=VDDP}
C {sym/nfet.sym} 200 1000 0 0 {name=MAN1 w=1.2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l121 lab=RING_N}
C {lab_pin.sym} 180 1000 0 0 {name=l122 lab=RPRE_N}
C {lab_pin.sym} 220 1030 0 0 {name=l123 lab=SET_1}
C {lab_pin.sym} 220 1000 0 0 {name=l124 lab=VSS}
C {sym/nfet.sym} 440 1000 0 0 {name=MAN2 w=1.2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 970 0 0 {name=l125 lab=SET_1}
C {lab_pin.sym} 420 1000 0 0 {name=l126 lab=RBLOK}
C {lab_pin.sym} 460 1030 0 0 {name=l127 lab=SET_2}
C {lab_pin.sym} 460 1000 0 0 {name=l128 lab=VSS}
C {sym/nfet.sym} 680 1000 0 0 {name=MAN3 w=1.2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 970 0 0 {name=l129 lab=SET_2}
C {lab_pin.sym} 660 1000 0 0 {name=l130 lab=TMODE}
C {lab_pin.sym} 700 1030 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 700 1000 0 0 {name=l132 lab=VSS}
C {sym/nfet.sym} 920 1000 0 0 {name=MAN4 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 970 0 0 {name=l133 lab=RING_N}
C {lab_pin.sym} 900 1000 0 0 {name=l134 lab=RING}
C {lab_pin.sym} 940 1030 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 940 1000 0 0 {name=l136 lab=VSS}
C {sym/pfet.sym} 1160 1000 0 0 {name=MAP1 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 970 0 0 {name=l137 lab=SET_3}
C {lab_pin.sym} 1140 1000 0 0 {name=l138 lab=TMODE}
C {lab_pin.sym} 1180 1030 0 0 {name=l139 lab=VDDP}
C {lab_pin.sym} 1180 1000 0 0 {name=l140 lab=VDDP}
C {sym/pfet.sym} 1400 1000 0 0 {name=MAP2 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l141 lab=SET_3}
C {lab_pin.sym} 1380 1000 0 0 {name=l142 lab=RBLOK}
C {lab_pin.sym} 1420 1030 0 0 {name=l143 lab=VDDP}
C {lab_pin.sym} 1420 1000 0 0 {name=l144 lab=VDDP}
C {sym/pfet.sym} 200 1200 0 0 {name=MAP3 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l145 lab=SET_3}
C {lab_pin.sym} 180 1200 0 0 {name=l146 lab=RPRE_N}
C {lab_pin.sym} 220 1230 0 0 {name=l147 lab=VDDP}
C {lab_pin.sym} 220 1200 0 0 {name=l148 lab=VDDP}
C {sym/pfet.sym} 440 1200 0 0 {name=MAP4 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l149 lab=RING_N}
C {lab_pin.sym} 420 1200 0 0 {name=l150 lab=RING}
C {lab_pin.sym} 460 1230 0 0 {name=l151 lab=SET_3}
C {lab_pin.sym} 460 1200 0 0 {name=l152 lab=VDDP}
C {sym/nfet.sym} 680 1200 0 0 {name=MCN1 w=1.2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l153 lab=RING}
C {lab_pin.sym} 660 1200 0 0 {name=l154 lab=SE}
C {lab_pin.sym} 700 1230 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 700 1200 0 0 {name=l156 lab=VSS}
C {sym/nfet.sym} 920 1200 0 0 {name=MCN2 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1170 0 0 {name=l157 lab=RING}
C {lab_pin.sym} 900 1200 0 0 {name=l158 lab=TMODE_N}
C {lab_pin.sym} 940 1230 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 940 1200 0 0 {name=l160 lab=VSS}
C {sym/nfet.sym} 1160 1200 0 0 {name=MCN3 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1170 0 0 {name=l161 lab=RING}
C {lab_pin.sym} 1140 1200 0 0 {name=l162 lab=RING_N}
C {lab_pin.sym} 1180 1230 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1180 1200 0 0 {name=l164 lab=VSS}
C {sym/pfet.sym} 1400 1200 0 0 {name=MCP1 w=2.4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l165 lab=RESET_1}
C {lab_pin.sym} 1380 1200 0 0 {name=l166 lab=SE}
C {lab_pin.sym} 1420 1230 0 0 {name=l167 lab=VDDP}
C {lab_pin.sym} 1420 1200 0 0 {name=l168 lab=VDDP}
C {sym/pfet.sym} 200 1400 0 0 {name=MCP2 w=2.4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l169 lab=RESET_2}
C {lab_pin.sym} 180 1400 0 0 {name=l170 lab=TMODE_N}
C {lab_pin.sym} 220 1430 0 0 {name=l171 lab=RESET_1}
C {lab_pin.sym} 220 1400 0 0 {name=l172 lab=VDDP}
C {sym/pfet.sym} 440 1400 0 0 {name=MCP3 w=2.4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1370 0 0 {name=l173 lab=RING}
C {lab_pin.sym} 420 1400 0 0 {name=l174 lab=RING_N}
C {lab_pin.sym} 460 1430 0 0 {name=l175 lab=RESET_2}
C {lab_pin.sym} 460 1400 0 0 {name=l176 lab=VDDP}
C {sym/nfet.sym} 680 1400 0 0 {name=MU1N w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1370 0 0 {name=l177 lab=RING_B}
C {lab_pin.sym} 660 1400 0 0 {name=l178 lab=RING}
C {lab_pin.sym} 700 1430 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 700 1400 0 0 {name=l180 lab=VSS}
C {sym/pfet.sym} 920 1400 0 0 {name=MU1P w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1370 0 0 {name=l181 lab=RING_B}
C {lab_pin.sym} 900 1400 0 0 {name=l182 lab=RING}
C {lab_pin.sym} 940 1430 0 0 {name=l183 lab=VDDP}
C {lab_pin.sym} 940 1400 0 0 {name=l184 lab=VDDP}
C {sym/nfet.sym} 1160 1400 0 0 {name=MU2N w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1370 0 0 {name=l185 lab=RING_D}
C {lab_pin.sym} 1140 1400 0 0 {name=l186 lab=RING_B}
C {lab_pin.sym} 1180 1430 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1180 1400 0 0 {name=l188 lab=VSS}
C {sym/pfet.sym} 1400 1400 0 0 {name=MU2P w=1.8u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l189 lab=RING_D}
C {lab_pin.sym} 1380 1400 0 0 {name=l190 lab=RING_B}
C {lab_pin.sym} 1420 1430 0 0 {name=l191 lab=VDDP}
C {lab_pin.sym} 1420 1400 0 0 {name=l192 lab=VDDP}
C {sym/nfet.sym} 200 1600 0 0 {name=MXN1 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l193 lab=WLEN}
C {lab_pin.sym} 180 1600 0 0 {name=l194 lab=TMODE_N}
C {lab_pin.sym} 220 1630 0 0 {name=l195 lab=RWLEN}
C {lab_pin.sym} 220 1600 0 0 {name=l196 lab=VSS}
C {sym/pfet.sym} 440 1600 0 0 {name=MXP1 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1570 0 0 {name=l197 lab=WLEN}
C {lab_pin.sym} 420 1600 0 0 {name=l198 lab=TMODE}
C {lab_pin.sym} 460 1630 0 0 {name=l199 lab=RWLEN}
C {lab_pin.sym} 460 1600 0 0 {name=l200 lab=VDDP}
C {sym/nfet.sym} 680 1600 0 0 {name=MXN2 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1570 0 0 {name=l201 lab=RING_D}
C {lab_pin.sym} 660 1600 0 0 {name=l202 lab=TMODE}
C {lab_pin.sym} 700 1630 0 0 {name=l203 lab=RWLEN}
C {lab_pin.sym} 700 1600 0 0 {name=l204 lab=VSS}
C {sym/pfet.sym} 920 1600 0 0 {name=MXP2 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1570 0 0 {name=l205 lab=RING_D}
C {lab_pin.sym} 900 1600 0 0 {name=l206 lab=TMODE_N}
C {lab_pin.sym} 940 1630 0 0 {name=l207 lab=RWLEN}
C {lab_pin.sym} 940 1600 0 0 {name=l208 lab=VDDP}
C {sym/nfet.sym} 1160 1600 0 0 {name=MPN1 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1570 0 0 {name=l209 lab=PRE_RING}
C {lab_pin.sym} 1140 1600 0 0 {name=l210 lab=RING}
C {lab_pin.sym} 1180 1630 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1180 1600 0 0 {name=l212 lab=VSS}
C {sym/nfet.sym} 1400 1600 0 0 {name=MPN2 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l213 lab=PRE_RING}
C {lab_pin.sym} 1380 1600 0 0 {name=l214 lab=RWL}
C {lab_pin.sym} 1420 1630 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1420 1600 0 0 {name=l216 lab=VSS}
C {sym/nfet.sym} 200 1800 0 0 {name=MPN3 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l217 lab=PRE_RING}
C {lab_pin.sym} 180 1800 0 0 {name=l218 lab=RBLOK}
C {lab_pin.sym} 220 1830 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 220 1800 0 0 {name=l220 lab=VSS}
C {sym/pfet.sym} 440 1800 0 0 {name=MPP1 w=1.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1770 0 0 {name=l221 lab=PRE_1}
C {lab_pin.sym} 420 1800 0 0 {name=l222 lab=RING}
C {lab_pin.sym} 460 1830 0 0 {name=l223 lab=PRE_0}
C {lab_pin.sym} 460 1800 0 0 {name=l224 lab=VDDP}
C {sym/pfet.sym} 680 1800 0 0 {name=MPP2 w=1.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1770 0 0 {name=l225 lab=PRE_2}
C {lab_pin.sym} 660 1800 0 0 {name=l226 lab=RBLOK}
C {lab_pin.sym} 700 1830 0 0 {name=l227 lab=PRE_1}
C {lab_pin.sym} 700 1800 0 0 {name=l228 lab=VDDP}
C {sym/pfet.sym} 920 1800 0 0 {name=MPP3 w=1.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1770 0 0 {name=l229 lab=PRE_RING}
C {lab_pin.sym} 900 1800 0 0 {name=l230 lab=RWL}
C {lab_pin.sym} 940 1830 0 0 {name=l231 lab=PRE_2}
C {lab_pin.sym} 940 1800 0 0 {name=l232 lab=VDDP}
C {sym/nfet.sym} 1160 1800 0 0 {name=MHN1 w=1.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1770 0 0 {name=l233 lab=RPRE_N}
C {lab_pin.sym} 1140 1800 0 0 {name=l234 lab=PRE_RING}
C {lab_pin.sym} 1180 1830 0 0 {name=l235 lab=HOLD_1}
C {lab_pin.sym} 1180 1800 0 0 {name=l236 lab=VSS}
C {sym/nfet.sym} 1400 1800 0 0 {name=MHN2 w=1.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l237 lab=HOLD_1}
C {lab_pin.sym} 1380 1800 0 0 {name=l238 lab=TMODE}
C {lab_pin.sym} 1420 1830 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1420 1800 0 0 {name=l240 lab=VSS}
C {sym/nfet.sym} 200 2000 0 0 {name=MHN3 w=1.2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l241 lab=RPRE_N}
C {lab_pin.sym} 180 2000 0 0 {name=l242 lab=TMODE_N}
C {lab_pin.sym} 220 2030 0 0 {name=l243 lab=HOLD_2}
C {lab_pin.sym} 220 2000 0 0 {name=l244 lab=VSS}
C {sym/nfet.sym} 440 2000 0 0 {name=MHN4 w=1.2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1970 0 0 {name=l245 lab=HOLD_2}
C {lab_pin.sym} 420 2000 0 0 {name=l246 lab=PRE}
C {lab_pin.sym} 460 2030 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 460 2000 0 0 {name=l248 lab=VSS}
C {sym/pfet.sym} 680 2000 0 0 {name=MHP1 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1970 0 0 {name=l249 lab=HOLD_3}
C {lab_pin.sym} 660 2000 0 0 {name=l250 lab=TMODE}
C {lab_pin.sym} 700 2030 0 0 {name=l251 lab=VDDP}
C {lab_pin.sym} 700 2000 0 0 {name=l252 lab=VDDP}
C {sym/pfet.sym} 920 2000 0 0 {name=MHP2 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1970 0 0 {name=l253 lab=HOLD_3}
C {lab_pin.sym} 900 2000 0 0 {name=l254 lab=PRE_RING}
C {lab_pin.sym} 940 2030 0 0 {name=l255 lab=VDDP}
C {lab_pin.sym} 940 2000 0 0 {name=l256 lab=VDDP}
C {sym/pfet.sym} 1160 2000 0 0 {name=MHP3 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1970 0 0 {name=l257 lab=RPRE_N}
C {lab_pin.sym} 1140 2000 0 0 {name=l258 lab=TMODE_N}
C {lab_pin.sym} 1180 2030 0 0 {name=l259 lab=HOLD_3}
C {lab_pin.sym} 1180 2000 0 0 {name=l260 lab=VDDP}
C {sym/pfet.sym} 1400 2000 0 0 {name=MHP4 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 0 {name=l261 lab=RPRE_N}
C {lab_pin.sym} 1380 2000 0 0 {name=l262 lab=PRE}
C {lab_pin.sym} 1420 2030 0 0 {name=l263 lab=HOLD_3}
C {lab_pin.sym} 1420 2000 0 0 {name=l264 lab=VDDP}
T {6.7:1 skew raises the trip point; the 0.6 um pull-down ends the restore, where rbl creeps} 160 -80 0 0 0.2 0.2 {}
T {wide stack, only the falling edge is critical} 160 320 0 0 0.2 0.2 {}
T {16 sense amplifiers and 13 fF of wire} 1120 320 0 0 0.2 0.2 {}
T {rising threshold about 0.65 VDDP; near 0.8 VDDP the flip waited on the slow end of the restore} 640 520 0 0 0.2 0.2 {}
T {reset-dominant latch, so a late se fall only delays the next wordline} 640 1120 0 0 0.2 0.2 {}
T {set stack at 1.2 um and reset stack at 2.4 um, they pace the test loop; the last input to arrive sits next to the output} 160 920 0 0 0.2 0.2 {}
T {pass gate keeps WLEN to RWLEN to one switch delay in normal mode} 160 1520 0 0 0.2 0.2 {}
T {TMODE_N holds pre_ring low outside test mode, so it does not toggle on every read; its device is the widest of the stack because its gate never switches in a read} 160 2100 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 2200 0 0 {name=MPN4 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l361 lab=PRE_RING}
C {lab_pin.sym} 180 2200 0 0 {name=l362 lab=TMODE_N}
C {lab_pin.sym} 220 2230 0 0 {name=l363 lab=VSS}
C {lab_pin.sym} 220 2200 0 0 {name=l364 lab=VSS}
C {sym/pfet.sym} 440 2200 0 0 {name=MPP4 w=3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2170 0 0 {name=l365 lab=PRE_0}
C {lab_pin.sym} 420 2200 0 0 {name=l366 lab=TMODE_N}
C {lab_pin.sym} 460 2230 0 0 {name=l367 lab=VDDP}
C {lab_pin.sym} 460 2200 0 0 {name=l368 lab=VDDP}
