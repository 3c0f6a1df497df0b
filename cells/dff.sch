v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=CK}
C {ipin.sym} 0 -100 0 0 {name=p2 lab=D}
C {opin.sym} 0 -80 0 0 {name=p3 lab=Q}
C {iopin.sym} 0 -60 0 0 {name=p4 lab=VDDP}
C {iopin.sym} 0 -40 0 0 {name=p5 lab=VSS}
T {local clock inverter; D enters on gates, so a pin held high cannot feed VDDP through a junction while asleep} 160 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 0 0 0 {name=MKN w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=CKN}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sym/pfet.sym} 500 0 0 0 {name=MKP w=0.45u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=CKN}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VDDP}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VDDP}
C {sym/nfet.sym} 800 0 0 0 {name=MIN w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=DI}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=D}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sym/pfet.sym} 1100 0 0 0 {name=MIP w=0.45u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l13 lab=DI}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=D}
C {lab_pin.sym} 1120 30 0 0 {name=l15 lab=VDDP}
C {lab_pin.sym} 1120 0 0 0 {name=l16 lab=VDDP}
T {master, open while CK is low} 160 265 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 220 0 0 {name=MN1 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l17 lab=M}
C {lab_pin.sym} 180 220 0 0 {name=l18 lab=CKN}
C {lab_pin.sym} 220 250 0 0 {name=l19 lab=DI}
C {lab_pin.sym} 220 220 0 0 {name=l20 lab=VSS}
C {sym/pfet.sym} 500 220 0 0 {name=MP1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l21 lab=M}
C {lab_pin.sym} 480 220 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 520 250 0 0 {name=l23 lab=DI}
C {lab_pin.sym} 520 220 0 0 {name=l24 lab=VDDP}
C {sym/nfet.sym} 800 220 0 0 {name=MN2 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l25 lab=MB}
C {lab_pin.sym} 780 220 0 0 {name=l26 lab=M}
C {lab_pin.sym} 820 250 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 820 220 0 0 {name=l28 lab=VSS}
C {sym/pfet.sym} 1100 220 0 0 {name=MP2 w=0.45u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 190 0 0 {name=l29 lab=MB}
C {lab_pin.sym} 1080 220 0 0 {name=l30 lab=M}
C {lab_pin.sym} 1120 250 0 0 {name=l31 lab=VDDP}
C {lab_pin.sym} 1120 220 0 0 {name=l32 lab=VDDP}
T {master keeper at minimum width} 160 485 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 440 0 0 {name=MP3 w=0.15u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l33 lab=MKH}
C {lab_pin.sym} 180 440 0 0 {name=l34 lab=MB}
C {lab_pin.sym} 220 470 0 0 {name=l35 lab=VDDP}
C {lab_pin.sym} 220 440 0 0 {name=l36 lab=VDDP}
C {sym/pfet.sym} 500 440 0 0 {name=MP4 w=0.15u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l37 lab=M}
C {lab_pin.sym} 480 440 0 0 {name=l38 lab=CKN}
C {lab_pin.sym} 520 470 0 0 {name=l39 lab=MKH}
C {lab_pin.sym} 520 440 0 0 {name=l40 lab=VDDP}
C {sym/nfet.sym} 800 440 0 0 {name=MN4 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 0 {name=l41 lab=M}
C {lab_pin.sym} 780 440 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 820 470 0 0 {name=l43 lab=MKL}
C {lab_pin.sym} 820 440 0 0 {name=l44 lab=VSS}
C {sym/nfet.sym} 1100 440 0 0 {name=MN3 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 410 0 0 {name=l45 lab=MKL}
C {lab_pin.sym} 1080 440 0 0 {name=l46 lab=MB}
C {lab_pin.sym} 1120 470 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 440 0 0 {name=l48 lab=VSS}
T {slave, open while CK is high} 160 705 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 660 0 0 {name=MN5 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l49 lab=S}
C {lab_pin.sym} 180 660 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 220 690 0 0 {name=l51 lab=MB}
C {lab_pin.sym} 220 660 0 0 {name=l52 lab=VSS}
C {sym/pfet.sym} 500 660 0 0 {name=MP5 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l53 lab=S}
C {lab_pin.sym} 480 660 0 0 {name=l54 lab=CKN}
C {lab_pin.sym} 520 690 0 0 {name=l55 lab=MB}
C {lab_pin.sym} 520 660 0 0 {name=l56 lab=VDDP}
C {sym/nfet.sym} 800 660 0 0 {name=MN6 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l57 lab=SB}
C {lab_pin.sym} 780 660 0 0 {name=l58 lab=S}
C {lab_pin.sym} 820 690 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 660 0 0 {name=l60 lab=VSS}
C {sym/pfet.sym} 1100 660 0 0 {name=MP6 w=0.45u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 630 0 0 {name=l61 lab=SB}
C {lab_pin.sym} 1080 660 0 0 {name=l62 lab=S}
C {lab_pin.sym} 1120 690 0 0 {name=l63 lab=VDDP}
C {lab_pin.sym} 1120 660 0 0 {name=l64 lab=VDDP}
T {slave keeper at minimum width} 160 925 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 880 0 0 {name=MP7 w=0.15u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l65 lab=SKH}
C {lab_pin.sym} 180 880 0 0 {name=l66 lab=SB}
C {lab_pin.sym} 220 910 0 0 {name=l67 lab=VDDP}
C {lab_pin.sym} 220 880 0 0 {name=l68 lab=VDDP}
C {sym/pfet.sym} 500 880 0 0 {name=MP8 w=0.15u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l69 lab=S}
C {lab_pin.sym} 480 880 0 0 {name=l70 lab=CK}
C {lab_pin.sym} 520 910 0 0 {name=l71 lab=SKH}
C {lab_pin.sym} 520 880 0 0 {name=l72 lab=VDDP}
C {sym/nfet.sym} 800 880 0 0 {name=MN8 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 850 0 0 {name=l73 lab=S}
C {lab_pin.sym} 780 880 0 0 {name=l74 lab=CKN}
C {lab_pin.sym} 820 910 0 0 {name=l75 lab=SKL}
C {lab_pin.sym} 820 880 0 0 {name=l76 lab=VSS}
C {sym/nfet.sym} 1100 880 0 0 {name=MN7 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 850 0 0 {name=l77 lab=SKL}
C {lab_pin.sym} 1080 880 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 1120 910 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1120 880 0 0 {name=l80 lab=VSS}
T {output drive as the kit's _1 flop, for the predecoder and write driver inputs} 160 1145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 1100 0 0 {name=MN9 w=0.74u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 180 1100 0 0 {name=l82 lab=SB}
C {lab_pin.sym} 220 1130 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 220 1100 0 0 {name=l84 lab=VSS}
C {sym/pfet.sym} 500 1100 0 0 {name=MP9 w=1.12u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 480 1100 0 0 {name=l86 lab=SB}
C {lab_pin.sym} 520 1130 0 0 {name=l87 lab=VDDP}
C {lab_pin.sym} 520 1100 0 0 {name=l88 lab=VDDP}
