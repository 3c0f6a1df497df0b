v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=RBL}
C {ipin.sym} 0 -120 0 0 {name=p2 lab=T0}
C {ipin.sym} 0 -100 0 0 {name=p3 lab=T1}
C {iopin.sym} 0 -80 0 0 {name=p4 lab=VDDP}
C {iopin.sym} 0 -60 0 0 {name=p5 lab=VSS}
C {sym/nfet.sym} 200 0 0 0 {name=MI0N w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=T0_N}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=T0}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sym/pfet.sym} 440 0 0 0 {name=MI0P w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l5 lab=T0_N}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=T0}
C {lab_pin.sym} 460 30 0 0 {name=l7 lab=VDDP}
C {lab_pin.sym} 460 0 0 0 {name=l8 lab=VDDP}
C {sym/nfet.sym} 680 0 0 0 {name=MI1N w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=T1_N}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=T1}
C {lab_pin.sym} 700 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=VSS}
C {sym/pfet.sym} 920 0 0 0 {name=MI1P w=0.45u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l13 lab=T1_N}
C {lab_pin.sym} 900 0 0 0 {name=l14 lab=T1}
C {lab_pin.sym} 940 30 0 0 {name=l15 lab=VDDP}
C {lab_pin.sym} 940 0 0 0 {name=l16 lab=VDDP}
C {sym/nfet.sym} 200 200 0 0 {name=MSAN w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=RBL}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=T0}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=LOAD_A}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
C {sym/pfet.sym} 440 200 0 0 {name=MSAP w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l21 lab=RBL}
C {lab_pin.sym} 420 200 0 0 {name=l22 lab=T0_N}
C {lab_pin.sym} 460 230 0 0 {name=l23 lab=LOAD_A}
C {lab_pin.sym} 460 200 0 0 {name=l24 lab=VDDP}
C {sym/nfet.sym} 680 200 0 0 {name=MJA0 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l25 lab=LOAD_A}
C {lab_pin.sym} 660 200 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 700 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 700 200 0 0 {name=l28 lab=VSS}
C {sym/nfet.sym} 920 200 0 0 {name=MJA1 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l29 lab=LOAD_A}
C {lab_pin.sym} 900 200 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 940 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 940 200 0 0 {name=l32 lab=VSS}
C {sym/nfet.sym} 200 400 0 0 {name=MJA2 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l33 lab=LOAD_A}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 220 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l36 lab=VSS}
C {sym/nfet.sym} 440 400 0 0 {name=MJA3 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l37 lab=LOAD_A}
C {lab_pin.sym} 420 400 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 460 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 460 400 0 0 {name=l40 lab=VSS}
C {sym/nfet.sym} 680 400 0 0 {name=MCA w=2u l=1.5u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 660 400 0 0 {name=l42 lab=LOAD_A}
C {lab_pin.sym} 700 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 700 400 0 0 {name=l44 lab=VSS}
C {sym/nfet.sym} 920 400 0 0 {name=MSBN w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 0 {name=l45 lab=RBL}
C {lab_pin.sym} 900 400 0 0 {name=l46 lab=T1}
C {lab_pin.sym} 940 430 0 0 {name=l47 lab=LOAD_B}
C {lab_pin.sym} 940 400 0 0 {name=l48 lab=VSS}
C {sym/pfet.sym} 200 600 0 0 {name=MSBP w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=RBL}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=T1_N}
C {lab_pin.sym} 220 630 0 0 {name=l51 lab=LOAD_B}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=VDDP}
C {sym/nfet.sym} 440 600 0 0 {name=MJB0 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l53 lab=LOAD_B}
C {lab_pin.sym} 420 600 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 460 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 460 600 0 0 {name=l56 lab=VSS}
C {sym/nfet.sym} 680 600 0 0 {name=MJB1 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l57 lab=LOAD_B}
C {lab_pin.sym} 660 600 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 700 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 700 600 0 0 {name=l60 lab=VSS}
C {sym/nfet.sym} 920 600 0 0 {name=MJB2 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 570 0 0 {name=l61 lab=LOAD_B}
C {lab_pin.sym} 900 600 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 940 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 940 600 0 0 {name=l64 lab=VSS}
C {sym/nfet.sym} 200 800 0 0 {name=MJB3 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l65 lab=LOAD_B}
C {lab_pin.sym} 180 800 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 220 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l68 lab=VSS}
C {sym/nfet.sym} 440 800 0 0 {name=MCB w=2u l=1.5u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l70 lab=LOAD_B}
C {lab_pin.sym} 460 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 460 800 0 0 {name=l72 lab=VSS}
C {sym/nfet.sym} 680 800 0 0 {name=MSCN w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l73 lab=RBL}
C {lab_pin.sym} 660 800 0 0 {name=l74 lab=T1}
C {lab_pin.sym} 700 830 0 0 {name=l75 lab=LOAD_C}
C {lab_pin.sym} 700 800 0 0 {name=l76 lab=VSS}
C {sym/pfet.sym} 920 800 0 0 {name=MSCP w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 770 0 0 {name=l77 lab=RBL}
C {lab_pin.sym} 900 800 0 0 {name=l78 lab=T1_N}
C {lab_pin.sym} 940 830 0 0 {name=l79 lab=LOAD_C}
C {lab_pin.sym} 940 800 0 0 {name=l80 lab=VDDP}
C {sym/nfet.sym} 200 1000 0 0 {name=MJC0 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l81 lab=LOAD_C}
C {lab_pin.sym} 180 1000 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 220 1030 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l84 lab=VSS}
C {sym/nfet.sym} 440 1000 0 0 {name=MJC1 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 970 0 0 {name=l85 lab=LOAD_C}
C {lab_pin.sym} 420 1000 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 460 1030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 460 1000 0 0 {name=l88 lab=VSS}
C {sym/nfet.sym} 680 1000 0 0 {name=MJC2 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 970 0 0 {name=l89 lab=LOAD_C}
C {lab_pin.sym} 660 1000 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 700 1030 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 700 1000 0 0 {name=l92 lab=VSS}
C {sym/nfet.sym} 920 1000 0 0 {name=MJC3 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 970 0 0 {name=l93 lab=LOAD_C}
C {lab_pin.sym} 900 1000 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 940 1030 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 940 1000 0 0 {name=l96 lab=VSS}
C {sym/nfet.sym} 200 1200 0 0 {name=MCC w=2u l=1.5u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l98 lab=LOAD_C}
C {lab_pin.sym} 220 1230 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l100 lab=VSS}
C {sym/pfet.sym} 440 1200 0 0 {name=MHA w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l101 lab=LOAD_A}
C {lab_pin.sym} 420 1200 0 0 {name=l102 lab=T0}
C {lab_pin.sym} 460 1230 0 0 {name=l103 lab=VDDP}
C {lab_pin.sym} 460 1200 0 0 {name=l104 lab=VDDP}
C {sym/pfet.sym} 680 1200 0 0 {name=MHB w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l105 lab=LOAD_B}
C {lab_pin.sym} 660 1200 0 0 {name=l106 lab=T1}
C {lab_pin.sym} 700 1230 0 0 {name=l107 lab=VDDP}
C {lab_pin.sym} 700 1200 0 0 {name=l108 lab=VDDP}
C {sym/pfet.sym} 920 1200 0 0 {name=MHC w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1170 0 0 {name=l109 lab=LOAD_C}
C {lab_pin.sym} 900 1200 0 0 {name=l110 lab=T1}
C {lab_pin.sym} 940 1230 0 0 {name=l111 lab=VDDP}
C {lab_pin.sym} 940 1200 0 0 {name=l112 lab=VDDP}
T {0.6u switches keep the unit inside the trip time} 160 120 0 0 0.2 0.2 {}
T {four access junctions per unit track the cells} 640 120 0 0 0.2 0.2 {}
T {gate capacitor of about 25 fF a unit, near the rest of RBL, so each code step adds a clear share of the discharge time; in inversion above the trip point} 640 320 0 0 0.2 0.2 {}
T {two units on T1 match the T0 unit exactly} 880 320 0 0 0.2 0.2 {}
T {hold a deselected unit at VDDP, so that switching it in draws no charge from RBL; 0.3u refills a unit from 0 V to 99% in 2.1 ns at ss, 1.08 V, 0 C} 400 1320 0 0 0.2 0.2 {}
