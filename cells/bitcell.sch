v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-down: beta 2 over the pass gate for read stability} 0 -260 0 0 0.2 0.2 {}
T {pass gate at minimum width; its drain contact is shared with the cell above} 0 -230 0 0 0.2 0.2 {}
T {pull-up at minimum; weakest device keeps writes easy} 0 -200 0 0 0.2 0.2 {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 -120 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 -100 0 0 {name=p3 lab=WL}
C {iopin.sym} 0 -80 0 0 {name=p4 lab=VDDA}
C {iopin.sym} 0 -60 0 0 {name=p5 lab=VSSA}
C {iopin.sym} 0 -40 0 0 {name=p6 lab=VSS}
C {sym/nfet.sym} 200 0 0 0 {name=MPG0 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=BL}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=WL}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sym/nfet.sym} 400 0 0 0 {name=MPD0 w=0.3u l=0.13u ng=1 as=0.051p ad=0.057p ps=0.94u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sym/pfet.sym} 600 0 0 0 {name=MPU0 w=0.15u l=0.13u ng=1 as=0.026p ad=0.051p ps=0.49u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDA}
C {sym/nfet.sym} 200 200 0 0 {name=MPG1 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=BLB}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=WL}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VSS}
C {sym/nfet.sym} 400 200 0 0 {name=MPD1 w=0.3u l=0.13u ng=1 as=0.051p ad=0.057p ps=0.94u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=VSSA}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=VSS}
C {sym/pfet.sym} 600 200 0 0 {name=MPU1 w=0.15u l=0.13u ng=1 as=0.026p ad=0.051p ps=0.49u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=VDDA}
