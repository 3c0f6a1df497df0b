v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 -80 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} 0 -40 0 0 {name=p4 lab=VDDP}
T {0.5u: restores 20 fF within 0.45 ns at ss, and keeps PRE_N light across 16 columns} 160 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 0 0 0 {name=MPRE0 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=BL}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VDDP}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDDP}
T {same as MPRE0} 460 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 500 0 0 0 {name=MPRE1 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=BLB}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VDDP}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VDDP}
T {equaliser, smaller since it only shares charge} 760 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 0 0 0 {name=MEQ w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDDP}
