v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=BIT}
C {ipin.sym} 0 -100 0 0 {name=p2 lab=QEN}
C {opin.sym} 0 -80 0 0 {name=p3 lab=Q}
C {iopin.sym} 0 -60 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -40 0 0 {name=p5 lab=VSS}
T {late BIT input next to the output} 160 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 0 0 0 {name=MNN0 w=0.8u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=Q_N}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=BIT}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=STACK}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {off while asleep, whatever BIT does} 460 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 500 0 0 0 {name=MNN1 w=0.8u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=STACK}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=QEN}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
C {sym/pfet.sym} 800 0 0 0 {name=MPN0 w=0.8u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=Q_N}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=QEN}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sym/pfet.sym} 1100 0 0 0 {name=MPN1 w=0.8u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l13 lab=Q_N}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=BIT}
C {lab_pin.sym} 1120 30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1120 0 0 0 {name=l16 lab=VDD}
T {driver for 25 fF with 0.15 ns edges, kept small for read energy} 160 265 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 220 0 0 {name=MNQ w=1u l=0.13u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 180 220 0 0 {name=l18 lab=Q_N}
C {lab_pin.sym} 220 250 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 220 0 0 {name=l20 lab=VSS}
C {sym/pfet.sym} 500 220 0 0 {name=MPQ w=1.6u l=0.13u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 480 220 0 0 {name=l22 lab=Q_N}
C {lab_pin.sym} 520 250 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 520 220 0 0 {name=l24 lab=VDD}
