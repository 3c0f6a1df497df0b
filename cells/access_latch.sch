v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nor latch, reset dominant: a clock edge that arrives while TRIP is still high waits for RBL to recover} 0 -620 0 0 0.25 0.25 {}
C {ipin.sym} 0 -520 0 0 {name=p1 lab=GO}
C {ipin.sym} 0 -500 0 0 {name=p2 lab=DONE}
C {ipin.sym} 0 -480 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 -480 0 0 {name=p8 lab=TMODE}
C {opin.sym} 0 -460 0 0 {name=p4 lab=BUSY}
C {opin.sym} 0 -440 0 0 {name=p5 lab=GORST_N}
C {iopin.sym} 0 -420 0 0 {name=p6 lab=VDDP}
C {iopin.sym} 0 -400 0 0 {name=p7 lab=VSS}
T {nor4: q = not(DONE or RST or TMODE or qb)} 180 -480 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 -400 0 0 {name=MP1 w=0.9u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 220 -370 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 220 -400 0 0 {name=l4 lab=VDDP}
C {sym/pfet.sym} 200 -300 0 0 {name=MP2 w=0.9u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=DONE}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=n2}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=VDDP}
C {sym/pfet.sym} 200 -200 0 0 {name=MP3 w=0.9u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=n7}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=q}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=VDDP}
C {sym/nfet.sym} 200 0 0 0 {name=MN1 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=q}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=RST}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=VSS}
C {sym/nfet.sym} 400 0 0 0 {name=MN2 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=q}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=DONE}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VSS}
C {sym/nfet.sym} 600 0 0 0 {name=MN3 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=q}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VSS}
T {nor2: qb = not(GO or q)} 780 -480 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 -300 0 0 {name=MP4 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 780 -300 0 0 {name=l26 lab=GO}
C {lab_pin.sym} 820 -270 0 0 {name=l27 lab=n3}
C {lab_pin.sym} 820 -300 0 0 {name=l28 lab=VDDP}
C {sym/pfet.sym} 800 -200 0 0 {name=MP5 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=q}
C {lab_pin.sym} 820 -170 0 0 {name=l31 lab=qb}
C {lab_pin.sym} 820 -200 0 0 {name=l32 lab=VDDP}
C {sym/nfet.sym} 800 0 0 0 {name=MN4 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=qb}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=GO}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=VSS}
C {sym/nfet.sym} 1000 0 0 0 {name=MN5 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=q}
C {lab_pin.sym} 1020 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l40 lab=VSS}
T {busy buffer: two stages into the wlen chain, precharge and write enable; the falling busy_n starts every access, so its NMOS is doubled} 1180 -480 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 -300 0 0 {name=MP6 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} 1180 -300 0 0 {name=l42 lab=q}
C {lab_pin.sym} 1220 -270 0 0 {name=l43 lab=busy_n}
C {lab_pin.sym} 1220 -300 0 0 {name=l44 lab=VDDP}
C {sym/nfet.sym} 1200 0 0 0 {name=MN6 w=0.6u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 lab=busy_n}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1220 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l48 lab=VSS}
C {sym/pfet.sym} 1400 -300 0 0 {name=MP7 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 1380 -300 0 0 {name=l50 lab=busy_n}
C {lab_pin.sym} 1420 -270 0 0 {name=l51 lab=BUSY}
C {lab_pin.sym} 1420 -300 0 0 {name=l52 lab=VDDP}
C {sym/nfet.sym} 1400 0 0 0 {name=MN7 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l53 lab=BUSY}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=busy_n}
C {lab_pin.sym} 1420 30 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l56 lab=VSS}
T {dummy register reset: cleared once the latch holds the access, and through the wake reset} 1580 -480 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 -300 0 0 {name=MP8 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l57 lab=VDDP}
C {lab_pin.sym} 1580 -300 0 0 {name=l58 lab=BUSY}
C {lab_pin.sym} 1620 -270 0 0 {name=l59 lab=n4}
C {lab_pin.sym} 1620 -300 0 0 {name=l60 lab=VDDP}
C {sym/pfet.sym} 1600 -200 0 0 {name=MP9 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l61 lab=n4}
C {lab_pin.sym} 1580 -200 0 0 {name=l62 lab=RST}
C {lab_pin.sym} 1620 -170 0 0 {name=l63 lab=n5}
C {lab_pin.sym} 1620 -200 0 0 {name=l64 lab=VDDP}
C {sym/nfet.sym} 1600 0 0 0 {name=MN8 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l65 lab=GORST_N}
C {lab_pin.sym} 1580 0 0 0 {name=l66 lab=BUSY}
C {lab_pin.sym} 1620 30 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l68 lab=VSS}
C {sym/nfet.sym} 1800 0 0 0 {name=MN9 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l69 lab=GORST_N}
C {lab_pin.sym} 1780 0 0 0 {name=l70 lab=RST}
C {lab_pin.sym} 1820 30 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l72 lab=VSS}
T {TMODE joins the dummy register reset, so an edge that races test mode entry cannot start an access} 1580 220 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 300 0 0 {name=MP10 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l73 lab=n5}
C {lab_pin.sym} 1580 300 0 0 {name=l74 lab=TMODE}
C {lab_pin.sym} 1620 330 0 0 {name=l75 lab=GORST_N}
C {lab_pin.sym} 1620 300 0 0 {name=l76 lab=VDDP}
C {sym/nfet.sym} 1800 300 0 0 {name=MN10 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l77 lab=GORST_N}
C {lab_pin.sym} 1780 300 0 0 {name=l78 lab=TMODE}
C {lab_pin.sym} 1820 330 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1820 300 0 0 {name=l80 lab=VSS}
T {same sizes as the other two inputs} 1580 360 0 0 0.2 0.2 {}
T {TMODE also holds q reset: when test mode is entered just after an edge was taken, the edge's GO cannot start an access in test mode} 160 420 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 520 0 0 {name=MP11 w=0.9u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l81 lab=n2}
C {lab_pin.sym} 180 520 0 0 {name=l82 lab=TMODE}
C {lab_pin.sym} 220 550 0 0 {name=l83 lab=n7}
C {lab_pin.sym} 220 520 0 0 {name=l84 lab=VDDP}
C {sym/nfet.sym} 460 520 0 0 {name=MN11 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l85 lab=q}
C {lab_pin.sym} 440 520 0 0 {name=l86 lab=TMODE}
C {lab_pin.sym} 480 550 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 480 520 0 0 {name=l88 lab=VSS}
