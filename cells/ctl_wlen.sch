v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wlen rises after a copy of the high predecoder (the row nand is common to both paths); it falls on DONE directly, ahead of the access latch, to cut the bitline swing} 0 -620 0 0 0.25 0.25 {}
C {ipin.sym} 0 -520 0 0 {name=p1 lab=BUSY}
C {ipin.sym} 0 -500 0 0 {name=p5 lab=DONE}
C {opin.sym} 0 -480 0 0 {name=p2 lab=WLEN}
C {iopin.sym} 0 -460 0 0 {name=p3 lab=VDDP}
C {iopin.sym} 0 -440 0 0 {name=p4 lab=VSS}
T {predecoder nand2 copy} 180 -480 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 -300 0 0 {name=MP1 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=BUSY}
C {lab_pin.sym} 220 -270 0 0 {name=l3 lab=m1}
C {lab_pin.sym} 220 -300 0 0 {name=l4 lab=VDDP}
C {sym/nfet.sym} 200 0 0 0 {name=MN1 w=0.6u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=m1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=BUSY}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sym/nfet.sym} 200 100 0 0 {name=MN2 w=0.6u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 220 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l12 lab=VSS}
T {predecoder inverter copy, loaded like a predecode line} 380 -480 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 -300 0 0 {name=MP2 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l13 lab=VDDP}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=m1}
C {lab_pin.sym} 420 -270 0 0 {name=l15 lab=m2}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=VDDP}
C {sym/nfet.sym} 400 0 0 0 {name=MN3 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=m2}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=m1}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VSS}
T {nand3 of BUSY, its delayed copy and not DONE} 980 -480 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1000 -300 0 0 {name=MP5 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} 980 -300 0 0 {name=l42 lab=BUSY}
C {lab_pin.sym} 1020 -270 0 0 {name=l43 lab=wlen_n}
C {lab_pin.sym} 1020 -300 0 0 {name=l44 lab=VDDP}
C {sym/pfet.sym} 1200 -300 0 0 {name=MP6 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l45 lab=VDDP}
C {lab_pin.sym} 1180 -300 0 0 {name=l46 lab=m2}
C {lab_pin.sym} 1220 -270 0 0 {name=l47 lab=wlen_n}
C {lab_pin.sym} 1220 -300 0 0 {name=l48 lab=VDDP}
C {sym/nfet.sym} 1000 0 0 0 {name=MN7 w=0.8u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l49 lab=wlen_n}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=BUSY}
C {lab_pin.sym} 1020 30 0 0 {name=l51 lab=s3}
C {lab_pin.sym} 1020 0 0 0 {name=l52 lab=VSS}
C {sym/nfet.sym} 1000 100 0 0 {name=MN8 w=0.8u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l53 lab=s3}
C {lab_pin.sym} 980 100 0 0 {name=l54 lab=m2}
C {lab_pin.sym} 1020 130 0 0 {name=l55 lab=s4}
C {lab_pin.sym} 1020 100 0 0 {name=l56 lab=VSS}
C {sym/nfet.sym} 1000 200 0 0 {name=MN10 w=0.8u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l65 lab=s4}
C {lab_pin.sym} 980 200 0 0 {name=l66 lab=done_n}
C {lab_pin.sym} 1020 230 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l68 lab=VSS}
C {sym/pfet.sym} 1200 -200 0 0 {name=MP8 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l69 lab=VDDP}
C {lab_pin.sym} 1180 -200 0 0 {name=l70 lab=done_n}
C {lab_pin.sym} 1220 -170 0 0 {name=l71 lab=wlen_n}
C {lab_pin.sym} 1220 -200 0 0 {name=l72 lab=VDDP}
T {done inverter} 780 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 300 0 0 {name=MP9 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l73 lab=VDDP}
C {lab_pin.sym} 780 300 0 0 {name=l74 lab=DONE}
C {lab_pin.sym} 820 330 0 0 {name=l75 lab=done_n}
C {lab_pin.sym} 820 300 0 0 {name=l76 lab=VDDP}
C {sym/nfet.sym} 800 450 0 0 {name=MN11 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l77 lab=done_n}
C {lab_pin.sym} 780 450 0 0 {name=l78 lab=DONE}
C {lab_pin.sym} 820 480 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 820 450 0 0 {name=l80 lab=VSS}
T {output stage drives four predecoder gates, the replica mux and about 20 fF of wire} 1380 -480 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 -300 0 0 {name=MP7 w=4u l=0.13u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l57 lab=VDDP}
C {lab_pin.sym} 1380 -300 0 0 {name=l58 lab=wlen_n}
C {lab_pin.sym} 1420 -270 0 0 {name=l59 lab=WLEN}
C {lab_pin.sym} 1420 -300 0 0 {name=l60 lab=VDDP}
C {sym/nfet.sym} 1400 0 0 0 {name=MN9 w=2u l=0.13u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l61 lab=WLEN}
C {lab_pin.sym} 1380 0 0 0 {name=l62 lab=wlen_n}
C {lab_pin.sym} 1420 30 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l64 lab=VSS}
