v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a write ends on the replica trip delayed by two slow stages, so the wordline stays on well past the cell's flip} 0 -620 0 0 0.25 0.25 {}
C {ipin.sym} 0 -520 0 0 {name=p1 lab=TRIP}
C {ipin.sym} 0 -500 0 0 {name=p2 lab=WE}
C {ipin.sym} -200 -500 0 0 {name=p6 lab=TMODE}
C {opin.sym} 0 -480 0 0 {name=p3 lab=DONE}
C {opin.sym} -200 -480 0 0 {name=p7 lab=WSTOP}
C {iopin.sym} 0 -460 0 0 {name=p4 lab=VDDP}
C {iopin.sym} 0 -440 0 0 {name=p5 lab=VSS}
C {sym/pfet.sym} 200 -300 0 0 {name=MP1 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=WE}
C {lab_pin.sym} 220 -270 0 0 {name=l3 lab=we_n}
C {lab_pin.sym} 220 -300 0 0 {name=l4 lab=VDDP}
C {sym/nfet.sym} 200 0 0 0 {name=MN1 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=we_n}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=WE}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {trip delay: two slow stages, about 0.2 ns at tt} 380 -480 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 -300 0 0 {name=MP2 w=0.3u l=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=TRIP}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=t1}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=VDDP}
C {sym/nfet.sym} 400 0 0 0 {name=MN2 w=0.15u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=t1}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=TRIP}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VSS}
C {sym/pfet.sym} 600 -300 0 0 {name=MP3 w=0.3u l=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=t1}
C {lab_pin.sym} 620 -270 0 0 {name=l19 lab=td}
C {lab_pin.sym} 620 -300 0 0 {name=l20 lab=VDDP}
C {sym/nfet.sym} 600 0 0 0 {name=MN3 w=0.15u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=td}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=t1}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VSS}
T {oai21: done_n = not((we_n or td) and TRIP); the TRIP pull-up ends every access, so it is the widest} 1180 -480 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 -300 0 0 {name=MP6 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} 1180 -300 0 0 {name=l42 lab=we_n}
C {lab_pin.sym} 1220 -270 0 0 {name=l43 lab=n1}
C {lab_pin.sym} 1220 -300 0 0 {name=l44 lab=VDDP}
C {sym/pfet.sym} 1200 -200 0 0 {name=MP7 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 1180 -200 0 0 {name=l46 lab=td}
C {lab_pin.sym} 1220 -170 0 0 {name=l47 lab=done_n}
C {lab_pin.sym} 1220 -200 0 0 {name=l48 lab=VDDP}
C {sym/pfet.sym} 1400 -300 0 0 {name=MP8 w=0.9u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 1380 -300 0 0 {name=l50 lab=TRIP}
C {lab_pin.sym} 1420 -270 0 0 {name=l51 lab=done_n}
C {lab_pin.sym} 1420 -300 0 0 {name=l52 lab=VDDP}
C {sym/nfet.sym} 1200 0 0 0 {name=MN6 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l53 lab=done_n}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=we_n}
C {lab_pin.sym} 1220 30 0 0 {name=l55 lab=n2}
C {lab_pin.sym} 1220 0 0 0 {name=l56 lab=VSS}
C {sym/nfet.sym} 1400 0 0 0 {name=MN7 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l57 lab=done_n}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=td}
C {lab_pin.sym} 1420 30 0 0 {name=l59 lab=n2}
C {lab_pin.sym} 1420 0 0 0 {name=l60 lab=VSS}
C {sym/nfet.sym} 1300 100 0 0 {name=MN8 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l61 lab=n2}
C {lab_pin.sym} 1280 100 0 0 {name=l62 lab=TRIP}
C {lab_pin.sym} 1320 130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l64 lab=VSS}
C {sym/pfet.sym} 1600 -300 0 0 {name=MP9 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l65 lab=VDDP}
C {lab_pin.sym} 1580 -300 0 0 {name=l66 lab=done_n}
C {lab_pin.sym} 1620 -270 0 0 {name=l67 lab=DONE}
C {lab_pin.sym} 1620 -300 0 0 {name=l68 lab=VDDP}
C {sym/nfet.sym} 1600 0 0 0 {name=MN9 w=0.6u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l69 lab=DONE}
C {lab_pin.sym} 1580 0 0 0 {name=l70 lab=done_n}
C {lab_pin.sym} 1620 30 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l72 lab=VSS}
T {write stop nor3 from done_n, two stages ahead of DONE; it ends a write's wordlines at the row drivers. The static inputs take the widest devices} 1780 -480 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 -300 0 0 {name=MP10 w=4u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l74 lab=VDDP}
C {lab_pin.sym} 1780 -300 0 0 {name=l75 lab=TMODE}
C {lab_pin.sym} 1820 -270 0 0 {name=l76 lab=n3}
C {lab_pin.sym} 1820 -300 0 0 {name=l77 lab=VDDP}
C {sym/pfet.sym} 1800 -200 0 0 {name=MP11 w=4u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l78 lab=n3}
C {lab_pin.sym} 1780 -200 0 0 {name=l79 lab=we_n}
C {lab_pin.sym} 1820 -170 0 0 {name=l80 lab=n4}
C {lab_pin.sym} 1820 -200 0 0 {name=l81 lab=VDDP}
C {sym/pfet.sym} 1800 -100 0 0 {name=MP12 w=3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l82 lab=n4}
C {lab_pin.sym} 1780 -100 0 0 {name=l83 lab=done_n}
C {lab_pin.sym} 1820 -70 0 0 {name=l84 lab=WSTOP}
C {lab_pin.sym} 1820 -100 0 0 {name=l85 lab=VDDP}
C {sym/nfet.sym} 1800 0 0 0 {name=MN10 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l86 lab=WSTOP}
C {lab_pin.sym} 1780 0 0 0 {name=l87 lab=done_n}
C {lab_pin.sym} 1820 30 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l89 lab=VSS}
C {sym/nfet.sym} 2000 0 0 0 {name=MN11 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l90 lab=WSTOP}
C {lab_pin.sym} 1980 0 0 0 {name=l91 lab=we_n}
C {lab_pin.sym} 2020 30 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l93 lab=VSS}
C {sym/nfet.sym} 2200 0 0 0 {name=MN12 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l94 lab=WSTOP}
C {lab_pin.sym} 2180 0 0 0 {name=l95 lab=TMODE}
C {lab_pin.sym} 2220 30 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l97 lab=VSS}
