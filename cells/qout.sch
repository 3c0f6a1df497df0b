v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=BIT}
C {ipin.sym} 0 -100 0 0 {name=p2 lab=QEN}
C {ipin.sym} 0 -80 0 0 {name=p6 lab=CNT}
C {ipin.sym} 0 -60 0 0 {name=p7 lab=TEN}
C {opin.sym} 0 -40 0 0 {name=p3 lab=Q}
C {iopin.sym} 0 -20 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 0 0 0 {name=p5 lab=VSS}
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
T {two pmos in series, twice the single stack's width} 760 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 0 0 0 {name=MPN0 w=1.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=Q_N}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=QEN}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=PMID}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {BIT next to the output, where the read's edge comes} 1060 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1100 0 0 0 {name=MPN1 w=1.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l13 lab=Q_N}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=BIT}
C {lab_pin.sym} 1120 30 0 0 {name=l15 lab=PMID}
C {lab_pin.sym} 1120 0 0 0 {name=l16 lab=VDD}
T {count path, static while a read runs} 760 -155 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 -200 0 0 {name=MPC0 w=1.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l25 lab=PMID}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=CNT}
C {lab_pin.sym} 820 -170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l28 lab=VDD}
C {sym/pfet.sym} 1100 -200 0 0 {name=MPC1 w=1.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l29 lab=PMID}
C {lab_pin.sym} 1080 -200 0 0 {name=l30 lab=TEN}
C {lab_pin.sym} 1120 -170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1120 -200 0 0 {name=l32 lab=VDD}
C {sym/nfet.sym} 200 -200 0 0 {name=MNC0 w=0.8u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l33 lab=Q_N}
C {lab_pin.sym} 180 -200 0 0 {name=l34 lab=CNT}
C {lab_pin.sym} 220 -170 0 0 {name=l35 lab=CSTACK}
C {lab_pin.sym} 220 -200 0 0 {name=l36 lab=VSS}
T {off unless in test mode} 460 -155 0 0 0.2 0.2 {}
C {sym/nfet.sym} 500 -200 0 0 {name=MNC1 w=0.8u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l37 lab=CSTACK}
C {lab_pin.sym} 480 -200 0 0 {name=l38 lab=TEN}
C {lab_pin.sym} 520 -170 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 520 -200 0 0 {name=l40 lab=VSS}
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
