v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 -120 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 -100 0 0 {name=p3 lab=D}
C {ipin.sym} 0 -80 0 0 {name=p4 lab=WEN}
C {iopin.sym} 0 -60 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 0 -40 0 0 {name=p6 lab=VSS}
T {data inverter} 160 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 0 0 0 {name=MND0 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=D_N}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sym/pfet.sym} 500 0 0 0 {name=MPD0 w=0.8u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=D_N}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VDDP}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VDDP}
T {enable inverter for the restore pair} 760 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 0 0 0 {name=MNE0 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=WEN_N}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=WEN}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sym/pfet.sym} 1100 0 0 0 {name=MPE0 w=0.8u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l13 lab=WEN_N}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=WEN}
C {lab_pin.sym} 1120 30 0 0 {name=l15 lab=VDDP}
C {lab_pin.sym} 1120 0 0 0 {name=l16 lab=VDDP}
T {enable next to the bitline, so only its drain loads BL on reads} 160 265 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 220 0 0 {name=MNW0 w=1.2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l17 lab=BL}
C {lab_pin.sym} 180 220 0 0 {name=l18 lab=WEN}
C {lab_pin.sym} 220 250 0 0 {name=l19 lab=FOOT}
C {lab_pin.sym} 220 220 0 0 {name=l20 lab=VSS}
T {stack sized for BL below 0.1 V in 0.3 ns at ss} 460 265 0 0 0.2 0.2 {}
C {sym/nfet.sym} 500 220 0 0 {name=MNB0 w=1.2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l21 lab=FOOT}
C {lab_pin.sym} 480 220 0 0 {name=l22 lab=D_N}
C {lab_pin.sym} 520 250 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 220 0 0 {name=l24 lab=VSS}
T {same as MNW0} 760 265 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 220 0 0 {name=MNW1 w=1.2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l25 lab=BLB}
C {lab_pin.sym} 780 220 0 0 {name=l26 lab=WEN}
C {lab_pin.sym} 820 250 0 0 {name=l27 lab=FOOTB}
C {lab_pin.sym} 820 220 0 0 {name=l28 lab=VSS}
T {same as MNB0} 1060 265 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 220 0 0 {name=MNB1 w=1.2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 190 0 0 {name=l29 lab=FOOTB}
C {lab_pin.sym} 1080 220 0 0 {name=l30 lab=D}
C {lab_pin.sym} 1120 250 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 220 0 0 {name=l32 lab=VSS}
T {restore only, the cell side is already high} 160 485 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 440 0 0 {name=MPX0 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l33 lab=BL}
C {lab_pin.sym} 180 440 0 0 {name=l34 lab=BLB}
C {lab_pin.sym} 220 470 0 0 {name=l35 lab=HEAD}
C {lab_pin.sym} 220 440 0 0 {name=l36 lab=VDDP}
T {cuts the restore pair off on reads} 460 485 0 0 0.2 0.2 {}
C {sym/pfet.sym} 500 440 0 0 {name=MPS0 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l37 lab=HEAD}
C {lab_pin.sym} 480 440 0 0 {name=l38 lab=WEN_N}
C {lab_pin.sym} 520 470 0 0 {name=l39 lab=VDDP}
C {lab_pin.sym} 520 440 0 0 {name=l40 lab=VDDP}
T {same as MPX0} 760 485 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 440 0 0 {name=MPX1 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 0 {name=l41 lab=BLB}
C {lab_pin.sym} 780 440 0 0 {name=l42 lab=BL}
C {lab_pin.sym} 820 470 0 0 {name=l43 lab=HEADB}
C {lab_pin.sym} 820 440 0 0 {name=l44 lab=VDDP}
T {same as MPS0} 1060 485 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1100 440 0 0 {name=MPS1 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 410 0 0 {name=l45 lab=HEADB}
C {lab_pin.sym} 1080 440 0 0 {name=l46 lab=WEN_N}
C {lab_pin.sym} 1120 470 0 0 {name=l47 lab=VDDP}
C {lab_pin.sym} 1120 440 0 0 {name=l48 lab=VDDP}
