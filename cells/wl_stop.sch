v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -140 0 0 {name=p1 lab=RBL}
C {ipin.sym} 0 -120 0 0 {name=p2 lab=EN}
C {ipin.sym} -200 -120 0 0 {name=p6 lab=WSTOP}
C {opin.sym} 0 -100 0 0 {name=p3 lab=STOP_N}
C {iopin.sym} 0 -80 0 0 {name=p4 lab=VDDP}
C {iopin.sym} 0 -60 0 0 {name=p5 lab=VSS}
T {own copy of the trip stage at 13:1, a shade above the se trip, so the stop is never later than se} 160 -200 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 -260 0 0 {name=MTN w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 0 {name=l17 lab=rbl_x}
C {lab_pin.sym} 180 -260 0 0 {name=l18 lab=RBL}
C {lab_pin.sym} 220 -230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -260 0 0 {name=l20 lab=VSS}
C {sym/pfet.sym} 460 -260 0 0 {name=MTP w=4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -290 0 0 {name=l21 lab=rbl_x}
C {lab_pin.sym} 440 -260 0 0 {name=l22 lab=RBL}
C {lab_pin.sym} 480 -230 0 0 {name=l23 lab=VDDP}
C {lab_pin.sym} 480 -260 0 0 {name=l24 lab=VDDP}
T {rbl_x next to the output, en is settled long before} 160 60 0 0 0.2 0.2 {}
T {6u stack: stop_n falls in about 0.1 ns into 17 row gates and 22 fF of wire} 160 90 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 0 0 0 {name=MN0 w=6u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=STOP_N}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=rbl_x}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=stack}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sym/nfet.sym} 460 0 0 0 {name=MN1 w=6u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=stack}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
T {release only has to beat the next access} 720 60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 720 0 0 0 {name=MP0 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=STOP_N}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=rbl_x}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=pstack}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDDP}
C {sym/pfet.sym} 980 0 0 0 {name=MP1 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=STOP_N}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=pstack}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=VDDP}
T {a write's wordlines end on WSTOP, two gates after DONE, not through BUSY and the wordline enable} 160 260 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 360 0 0 {name=MN2 w=6u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l25 lab=STOP_N}
C {lab_pin.sym} 180 360 0 0 {name=l26 lab=WSTOP}
C {lab_pin.sym} 220 390 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 360 0 0 {name=l28 lab=VSS}
T {3u in series keeps the release near its old speed} 720 260 0 0 0.2 0.2 {}
C {sym/pfet.sym} 720 360 0 0 {name=MP2 w=3u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 330 0 0 {name=l29 lab=pstack}
C {lab_pin.sym} 700 360 0 0 {name=l30 lab=WSTOP}
C {lab_pin.sym} 740 390 0 0 {name=l31 lab=VDDP}
C {lab_pin.sym} 740 360 0 0 {name=l32 lab=VDDP}
