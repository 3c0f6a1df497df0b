v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage of the header gate driver} 160 60 0 0 0.2 0.2 {}
T {slow pull-down limits the inrush at wake} 680 60 0 0 0.2 0.2 {}
T {strong pull-up turns the header off fast at sleep entry} 940 60 0 0 0.2 0.2 {}
T {about 5 ohm at ss 1.08 V to hold the read droop under 5%} 160 320 0 0 0.2 0.2 {}
T {senses the header gate for break-before-make} 420 320 0 0 0.2 0.2 {}
T {pull-down gate is on only with the header gate high} 940 320 0 0 0.2 0.2 {}
T {discharges 2 pF in a few ns, far inside 50 ns} 940 580 0 0 0.2 0.2 {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=SLEEP}
C {iopin.sym} 0 -80 0 0 {name=p2 lab=VDDP}
C {iopin.sym} 0 -60 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -40 0 0 {name=p4 lab=VSS}
C {sym/nfet.sym} 200 0 0 0 {name=MN0 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=sleep_n}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=SLEEP}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sym/pfet.sym} 460 0 0 0 {name=MP0 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=sleep_n}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VDD}
C {sym/nfet.sym} 720 0 0 0 {name=MN1 w=3u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=header_gate}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=sleep_n}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
C {sym/pfet.sym} 980 0 0 0 {name=MP1 w=12u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=header_gate}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=sleep_n}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=VDD}
C {sym/pfet.sym} 200 260 0 0 {name=MP2 w=600u l=0.13u ng=120 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 180 260 0 0 {name=l18 lab=header_gate}
C {lab_pin.sym} 220 290 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 220 260 0 0 {name=l20 lab=VDD}
C {sym/nfet.sym} 460 260 0 0 {name=MN2 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l21 lab=header_gate_n}
C {lab_pin.sym} 440 260 0 0 {name=l22 lab=header_gate}
C {lab_pin.sym} 480 290 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 480 260 0 0 {name=l24 lab=VSS}
C {sym/pfet.sym} 720 260 0 0 {name=MP3 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l25 lab=header_gate_n}
C {lab_pin.sym} 700 260 0 0 {name=l26 lab=header_gate}
C {lab_pin.sym} 740 290 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 740 260 0 0 {name=l28 lab=VDD}
C {sym/pfet.sym} 980 260 0 0 {name=MP4 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 230 0 0 {name=l29 lab=nor_stack}
C {lab_pin.sym} 960 260 0 0 {name=l30 lab=sleep_n}
C {lab_pin.sym} 1000 290 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1000 260 0 0 {name=l32 lab=VDD}
C {sym/pfet.sym} 200 520 0 0 {name=MP5 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l33 lab=pulldown_gate}
C {lab_pin.sym} 180 520 0 0 {name=l34 lab=header_gate_n}
C {lab_pin.sym} 220 550 0 0 {name=l35 lab=nor_stack}
C {lab_pin.sym} 220 520 0 0 {name=l36 lab=VDD}
C {sym/nfet.sym} 460 520 0 0 {name=MN4 w=0.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l37 lab=pulldown_gate}
C {lab_pin.sym} 440 520 0 0 {name=l38 lab=sleep_n}
C {lab_pin.sym} 480 550 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 480 520 0 0 {name=l40 lab=VSS}
C {sym/nfet.sym} 720 520 0 0 {name=MN5 w=0.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l41 lab=pulldown_gate}
C {lab_pin.sym} 700 520 0 0 {name=l42 lab=header_gate_n}
C {lab_pin.sym} 740 550 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 740 520 0 0 {name=l44 lab=VSS}
C {sym/nfet.sym} 980 520 0 0 {name=MN6 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 490 0 0 {name=l45 lab=VDDP}
C {lab_pin.sym} 960 520 0 0 {name=l46 lab=pulldown_gate}
C {lab_pin.sym} 1000 550 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1000 520 0 0 {name=l48 lab=VSS}
