v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stop_n next to the output, so a read's stop cuts nand off without the stack's charge; 1.5u so the three-high stack keeps the wordline rise} 160 60 0 0 0.2 0.2 {}
T {fast fall of nand sets the wordline rise} 680 60 0 0 0.2 0.2 {}
T {2.4u so a read's wordline falls within 0.1 ns of stop_n} 160 320 0 0 0.2 0.2 {}
T {wordline rise 0.11 ns at ss into about 28 fF} 420 320 0 0 0.2 0.2 {}
T {clamp only holds a dead wordline, small to keep the load low} 680 320 0 0 0.2 0.2 {}
C {ipin.sym} 0 -140 0 0 {name=p1 lab=PL}
C {ipin.sym} 0 -120 0 0 {name=p2 lab=PH}
C {ipin.sym} 0 -100 0 0 {name=p3 lab=CLAMP}
C {ipin.sym} 0 -160 0 0 {name=p7 lab=STOP_N}
C {opin.sym} 0 -80 0 0 {name=p4 lab=WL}
C {iopin.sym} 0 -60 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 0 -40 0 0 {name=p6 lab=VSS}
C {sym/nfet.sym} 200 0 0 0 {name=MN0 w=1.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=nand}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=STOP_N}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=stack}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sym/nfet.sym} 460 0 0 0 {name=MN1 w=1.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=stack}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=PH}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=stack2}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
C {sym/pfet.sym} 720 0 0 0 {name=MP0 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=nand}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=PL}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VDDP}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDDP}
C {sym/pfet.sym} 980 0 0 0 {name=MP1 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=nand}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=PH}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=VDDP}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=VDDP}
C {sym/nfet.sym} 200 260 0 0 {name=MN2 w=2.4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l17 lab=WL}
C {lab_pin.sym} 180 260 0 0 {name=l18 lab=nand}
C {lab_pin.sym} 220 290 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 260 0 0 {name=l20 lab=VSS}
C {sym/pfet.sym} 460 260 0 0 {name=MP2 w=2.4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 440 260 0 0 {name=l22 lab=nand}
C {lab_pin.sym} 480 290 0 0 {name=l23 lab=VDDP}
C {lab_pin.sym} 480 260 0 0 {name=l24 lab=VDDP}
C {sym/nfet.sym} 720 260 0 0 {name=MN3 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l25 lab=WL}
C {lab_pin.sym} 700 260 0 0 {name=l26 lab=CLAMP}
C {lab_pin.sym} 740 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 740 260 0 0 {name=l28 lab=VSS}
T {pl is the gated line} 1240 60 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1240 0 0 0 {name=MN4 w=1.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l29 lab=stack2}
C {lab_pin.sym} 1220 0 0 0 {name=l30 lab=PL}
C {lab_pin.sym} 1260 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l32 lab=VSS}
T {1u: stop_n runs to 17 rows, so it is kept light; pulls nand up within about 50 ps} 1500 60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 0 0 0 {name=MP3 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l33 lab=nand}
C {lab_pin.sym} 1480 0 0 0 {name=l34 lab=STOP_N}
C {lab_pin.sym} 1520 30 0 0 {name=l35 lab=VDDP}
C {lab_pin.sym} 1520 0 0 0 {name=l36 lab=VDDP}
