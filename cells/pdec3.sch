v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c arrives last (wlen), so it sits next to the output} 160 60 0 0 0.2 0.2 {}
T {three in series, wide for the wlen rise} 420 60 0 0 0.2 0.2 {}
T {parallel pull-ups} 940 60 0 0 0.2 0.2 {}
T {drives four row nands and 8 fF of wire} 680 320 0 0 0.2 0.2 {}
C {ipin.sym} 0 -140 0 0 {name=p1 lab=A}
C {ipin.sym} 0 -120 0 0 {name=p2 lab=B}
C {ipin.sym} 0 -100 0 0 {name=p3 lab=C}
C {opin.sym} 0 -80 0 0 {name=p4 lab=Y}
C {iopin.sym} 0 -60 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 0 -40 0 0 {name=p6 lab=VSS}
C {sym/nfet.sym} 200 0 0 0 {name=MN0 w=1.2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=nand}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=C}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=stack1}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sym/nfet.sym} 460 0 0 0 {name=MN1 w=1.2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=stack1}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=stack2}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
C {sym/nfet.sym} 720 0 0 0 {name=MN2 w=1.2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=stack2}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
C {sym/pfet.sym} 980 0 0 0 {name=MP0 w=0.8u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=nand}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=A}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=VDDP}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=VDDP}
C {sym/pfet.sym} 200 260 0 0 {name=MP1 w=0.8u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l17 lab=nand}
C {lab_pin.sym} 180 260 0 0 {name=l18 lab=B}
C {lab_pin.sym} 220 290 0 0 {name=l19 lab=VDDP}
C {lab_pin.sym} 220 260 0 0 {name=l20 lab=VDDP}
C {sym/pfet.sym} 460 260 0 0 {name=MP2 w=0.8u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l21 lab=nand}
C {lab_pin.sym} 440 260 0 0 {name=l22 lab=C}
C {lab_pin.sym} 480 290 0 0 {name=l23 lab=VDDP}
C {lab_pin.sym} 480 260 0 0 {name=l24 lab=VDDP}
C {sym/nfet.sym} 720 260 0 0 {name=MN3 w=1.4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 700 260 0 0 {name=l26 lab=nand}
C {lab_pin.sym} 740 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 740 260 0 0 {name=l28 lab=VSS}
C {sym/pfet.sym} 980 260 0 0 {name=MP3 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 230 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 960 260 0 0 {name=l30 lab=nand}
C {lab_pin.sym} 1000 290 0 0 {name=l31 lab=VDDP}
C {lab_pin.sym} 1000 260 0 0 {name=l32 lab=VDDP}
