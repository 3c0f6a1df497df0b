v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=RBL}
C {ipin.sym} 0 -100 0 0 {name=p2 lab=RWL}
C {iopin.sym} 0 -80 0 0 {name=p3 lab=VDDA}
C {iopin.sym} 0 -60 0 0 {name=p4 lab=VSS}
C {sym/nfet.sym} 200 0 0 0 {name=MPG0 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=RBL}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=RWL}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sym/nfet.sym} 440 0 0 0 {name=MPD0 w=0.3u l=0.13u ng=1 as=0.051p ad=0.057p ps=0.94u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 460 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l8 lab=VSS}
C {sym/pfet.sym} 680 0 0 0 {name=MPU0 w=0.15u l=0.13u ng=1 as=0.026p ad=0.051p ps=0.49u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 700 30 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=VDDA}
C {sym/nfet.sym} 200 200 0 0 {name=MPG1 w=0.15u l=0.13u ng=1 as=0.029p ad=0.026p ps=0.53u pd=0.49u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VSS}
C {sym/nfet.sym} 440 200 0 0 {name=MPD1 w=0.3u l=0.13u ng=1 as=0.051p ad=0.057p ps=0.94u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 420 200 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 460 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 460 200 0 0 {name=l20 lab=VSS}
C {sym/pfet.sym} 680 200 0 0 {name=MPU1 w=0.15u l=0.13u ng=1 as=0.026p ad=0.051p ps=0.49u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 660 200 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 700 230 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 700 200 0 0 {name=l24 lab=VDDA}
T {data cell sizes, so the pull-down current tracks a cell reading 0} 160 -80 0 0 0.2 0.2 {}
T {gate on VDDA holds q at 0} 400 -80 0 0 0.2 0.2 {}
T {no bitline on this side, pass gate parked on VDDA} 160 120 0 0 0.2 0.2 {}
