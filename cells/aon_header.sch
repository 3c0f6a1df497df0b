v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=SLEEP}
C {iopin.sym} 0 -100 0 0 {name=p2 lab=VDDP}
C {iopin.sym} 0 -80 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -60 0 0 {name=p4 lab=VSS}
T {sleep inverter} 160 60 0 0 0.2 0.2 {}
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
T {slow pull-down softens the first stage turn-on} 680 60 0 0 0.2 0.2 {}
C {sym/nfet.sym} 720 0 0 0 {name=MN1 w=0.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=pre_gate}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=sleep_n}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {fast turn-off at sleep entry} 940 60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 980 0 0 0 {name=MP1 w=4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=pre_gate}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=sleep_n}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=VDD}
T {first stage, about 1.5 mA at wake, so VDDP rises at about 0.2 V/ns} 160 320 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 260 0 0 {name=MP2 w=8u l=0.15u ng=2 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 180 260 0 0 {name=l18 lab=pre_gate}
C {lab_pin.sym} 220 290 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 220 260 0 0 {name=l20 lab=VDD}
T {strong pull-up and weak long pull-down put the VDDP threshold near 0.75 VDD} 420 320 0 0 0.2 0.2 {}
C {sym/pfet.sym} 460 260 0 0 {name=MP3 w=4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l21 lab=vddp_low}
C {lab_pin.sym} 440 260 0 0 {name=l22 lab=VDDP}
C {lab_pin.sym} 480 290 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 480 260 0 0 {name=l24 lab=VDD}
C {sym/nfet.sym} 720 260 0 0 {name=MN3 w=0.3u l=0.5u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l25 lab=vddp_low}
C {lab_pin.sym} 700 260 0 0 {name=l26 lab=VDDP}
C {lab_pin.sym} 740 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 740 260 0 0 {name=l28 lab=VSS}
C {sym/nfet.sym} 980 260 0 0 {name=MN4 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 230 0 0 {name=l29 lab=vddp_ok}
C {lab_pin.sym} 960 260 0 0 {name=l30 lab=vddp_low}
C {lab_pin.sym} 1000 290 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1000 260 0 0 {name=l32 lab=VSS}
C {sym/pfet.sym} 200 520 0 0 {name=MP4 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l33 lab=vddp_ok}
C {lab_pin.sym} 180 520 0 0 {name=l34 lab=vddp_low}
C {lab_pin.sym} 220 550 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 220 520 0 0 {name=l36 lab=VDD}
T {weak stack ramps the main gate over about 1 ns} 420 580 0 0 0.2 0.2 {}
C {sym/nfet.sym} 460 520 0 0 {name=MN5 w=0.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l37 lab=main_gate}
C {lab_pin.sym} 440 520 0 0 {name=l38 lab=vddp_ok}
C {lab_pin.sym} 480 550 0 0 {name=l39 lab=main_stack}
C {lab_pin.sym} 480 520 0 0 {name=l40 lab=VSS}
C {sym/nfet.sym} 720 520 0 0 {name=MN6 w=0.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l41 lab=main_stack}
C {lab_pin.sym} 700 520 0 0 {name=l42 lab=sleep_n}
C {lab_pin.sym} 740 550 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 740 520 0 0 {name=l44 lab=VSS}
T {fast turn-off at sleep entry} 940 580 0 0 0.2 0.2 {}
C {sym/pfet.sym} 980 520 0 0 {name=MP5 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 490 0 0 {name=l45 lab=main_gate}
C {lab_pin.sym} 960 520 0 0 {name=l46 lab=vddp_ok}
C {lab_pin.sym} 1000 550 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1000 520 0 0 {name=l48 lab=VDD}
T {a wider pull-up only adds its gate charge to the VDD peak at sleep entry} 160 840 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 780 0 0 {name=MP6 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l49 lab=main_gate}
C {lab_pin.sym} 180 780 0 0 {name=l50 lab=sleep_n}
C {lab_pin.sym} 220 810 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 220 780 0 0 {name=l52 lab=VDD}
T {main stage for the average current at a 5 ns cycle, peaks come from the decoupling; 0.15 um halves its off leakage} 420 840 0 0 0.2 0.2 {}
C {sym/pfet.sym} 460 780 0 0 {name=MP7 w=120u l=0.15u ng=24 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 750 0 0 {name=l53 lab=VDDP}
C {lab_pin.sym} 440 780 0 0 {name=l54 lab=main_gate}
C {lab_pin.sym} 480 810 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 480 780 0 0 {name=l56 lab=VDD}
T {senses the first stage gate for break-before-make} 680 840 0 0 0.2 0.2 {}
C {sym/nfet.sym} 720 780 0 0 {name=MN7 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l57 lab=pre_gate_n}
C {lab_pin.sym} 700 780 0 0 {name=l58 lab=pre_gate}
C {lab_pin.sym} 740 810 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 740 780 0 0 {name=l60 lab=VSS}
C {sym/pfet.sym} 980 780 0 0 {name=MP8 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 750 0 0 {name=l61 lab=pre_gate_n}
C {lab_pin.sym} 960 780 0 0 {name=l62 lab=pre_gate}
C {lab_pin.sym} 1000 810 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1000 780 0 0 {name=l64 lab=VDD}
T {pull-down gate rises only after both stages are off, and falls as soon as sleep_n rises} 160 1100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 1040 0 0 {name=MP9 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l65 lab=nor_stack}
C {lab_pin.sym} 180 1040 0 0 {name=l66 lab=sleep_n}
C {lab_pin.sym} 220 1070 0 0 {name=l67 lab=nor_top}
C {lab_pin.sym} 220 1040 0 0 {name=l68 lab=VDD}
C {sym/pfet.sym} 460 1040 0 0 {name=MP10 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1010 0 0 {name=l69 lab=pulldown_gate}
C {lab_pin.sym} 440 1040 0 0 {name=l70 lab=pre_gate_n}
C {lab_pin.sym} 480 1070 0 0 {name=l71 lab=nor_stack}
C {lab_pin.sym} 480 1040 0 0 {name=l72 lab=VDD}
C {sym/nfet.sym} 720 1040 0 0 {name=MN8 w=0.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1010 0 0 {name=l73 lab=pulldown_gate}
C {lab_pin.sym} 700 1040 0 0 {name=l74 lab=sleep_n}
C {lab_pin.sym} 740 1070 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 740 1040 0 0 {name=l76 lab=VSS}
C {sym/nfet.sym} 980 1040 0 0 {name=MN9 w=0.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1010 0 0 {name=l77 lab=pulldown_gate}
C {lab_pin.sym} 960 1040 0 0 {name=l78 lab=pre_gate_n}
C {lab_pin.sym} 1000 1070 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1000 1040 0 0 {name=l80 lab=VSS}
T {discharges VDDP and its 5 pF under 0.1 V within 15 ns} 160 1360 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 1300 0 0 {name=MN10 w=8u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l81 lab=VDDP}
C {lab_pin.sym} 180 1300 0 0 {name=l82 lab=pulldown_gate}
C {lab_pin.sym} 220 1330 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 220 1300 0 0 {name=l84 lab=VSS}
T {VDDP decoupling, about 5 pF; it collapses with VDDP, so it leaks nothing asleep} 420 1360 0 0 0.2 0.2 {}
C {sym/nfet.sym} 460 1300 0 0 {name=MN11 w=40u l=10u ng=4 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1270 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 440 1300 0 0 {name=l86 lab=VDDP}
C {lab_pin.sym} 480 1330 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 480 1300 0 0 {name=l88 lab=VSS}
T {main stage off detector, whose weak pull-down lets main_on fall only once main_gate is within about 0.3 V of VDD. Both stay small because load on main_gate slows the wake ramp} 160 1620 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 1560 0 0 {name=MP11 w=0.5u l=0.15u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l89 lab=main_on}
C {lab_pin.sym} 180 1560 0 0 {name=l90 lab=main_gate}
C {lab_pin.sym} 220 1590 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 220 1560 0 0 {name=l92 lab=VDD}
C {sym/nfet.sym} 460 1560 0 0 {name=MN12 w=0.15u l=0.5u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1530 0 0 {name=l93 lab=main_on}
C {lab_pin.sym} 440 1560 0 0 {name=l94 lab=main_gate}
C {lab_pin.sym} 480 1590 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 480 1560 0 0 {name=l96 lab=VSS}
T {at the supply end of the nor stack, so sleep_n clears pulldown_gate as fast as before} 680 1620 0 0 0.2 0.2 {}
C {sym/pfet.sym} 720 1560 0 0 {name=MP12 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l97 lab=nor_top}
C {lab_pin.sym} 700 1560 0 0 {name=l98 lab=main_on}
C {lab_pin.sym} 740 1590 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 740 1560 0 0 {name=l100 lab=VDD}
C {sym/nfet.sym} 980 1560 0 0 {name=MN13 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1530 0 0 {name=l101 lab=pulldown_gate}
C {lab_pin.sym} 960 1560 0 0 {name=l102 lab=main_on}
C {lab_pin.sym} 1000 1590 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1000 1560 0 0 {name=l104 lab=VSS}
