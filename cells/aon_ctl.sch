v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idle is nor of busy, req and go, so an access waiting in the access latch counts as busy} 160 60 0 0 0.2 0.2 {}
T {sleep latch, set by pd when idle, held by sleep} 1200 60 0 0 0.2 0.2 {}
T {drives the header driver input} 1200 320 0 0 0.2 0.2 {}
T {detector runs only through the wake reset} 160 580 0 0 0.2 0.2 {}
T {vddp branch, compared against the vdd branch} 160 840 0 0 0.2 0.2 {}
T {mirror pair, long for matching} 420 840 0 0 0.2 0.2 {}
T {vdd branch at 0.45 of the vddp branch, trip near 0.9 vdd} 940 840 0 0 0.2 0.2 {}
T {hysteresis, drops out once vddp is good} 1200 840 0 0 0.2 0.2 {}
T {reads not ready while the detector is off} 1460 840 0 0 0.2 0.2 {}
T {ready when vddp is good and trip is low} 1200 1100 0 0 0.2 0.2 {}
T {reset latch, set by sleep, cleared by ready} 680 1360 0 0 0.2 0.2 {}
T {latch feedback and rst_n predriver} 680 1620 0 0 0.2 0.2 {}
T {100 fF of reset pins in about 0.3 ns; a sharper release edge only adds supply noise} 1200 1620 0 0 0.2 0.2 {}
T {100 fF of reset pins in about 0.3 ns} 160 1880 0 0 0.2 0.2 {}
T {17 clamp gates and wire, about 60 fF, released in about 0.3 ns} 680 1880 0 0 0.2 0.2 {}
T {test mode latch, set by tm when idle and out of reset} 1200 1880 0 0 0.2 0.2 {}
T {qen is and of sleep_n, reset_n and tmode_n} 680 2400 0 0 0.2 0.2 {}
T {16 output gates, about 40 fF} 680 2660 0 0 0.2 0.2 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=PD}
C {ipin.sym} 0 -280 0 0 {name=p2 lab=TM}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=BUSY}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=REQ}
C {ipin.sym} -300 -240 0 0 {name=p15 lab=GO}
C {ipin.sym} 0 -220 0 0 {name=p5 lab=TRIP}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=VDDP}
C {opin.sym} 0 -180 0 0 {name=p7 lab=SLEEP}
C {opin.sym} 0 -160 0 0 {name=p8 lab=RST}
C {opin.sym} 0 -140 0 0 {name=p9 lab=RST_N}
C {opin.sym} 0 -120 0 0 {name=p10 lab=CLAMP}
C {opin.sym} 0 -100 0 0 {name=p11 lab=TMODE}
C {opin.sym} 0 -80 0 0 {name=p12 lab=QEN}
C {opin.sym} -300 -80 0 0 {name=p16 lab=CLEAR}
C {iopin.sym} 0 -60 0 0 {name=p13 lab=VDD}
C {iopin.sym} 0 -40 0 0 {name=p14 lab=VSS}
C {sym/nfet.sym} 200 0 0 0 {name=MN0 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=idle}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=BUSY}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sym/nfet.sym} 460 0 0 0 {name=MN1 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=idle}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=REQ}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
C {sym/pfet.sym} 720 0 0 0 {name=MP0 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=idle_stack}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=BUSY}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
C {sym/pfet.sym} 980 0 0 0 {name=MP1 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=idle_stack2}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=REQ}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=idle_stack}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=VDD}
C {sym/nfet.sym} 1240 0 0 0 {name=MN2 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=sleep_n}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 1260 30 0 0 {name=l19 lab=sleep_stack}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=VSS}
C {sym/nfet.sym} 1500 0 0 0 {name=MN3 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=sleep_stack}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=SLEEP}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
C {sym/nfet.sym} 200 260 0 0 {name=MN4 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=sleep_stack}
C {lab_pin.sym} 180 260 0 0 {name=l26 lab=idle}
C {lab_pin.sym} 220 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 260 0 0 {name=l28 lab=VSS}
C {sym/pfet.sym} 460 260 0 0 {name=MP2 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l29 lab=sleep_n}
C {lab_pin.sym} 440 260 0 0 {name=l30 lab=PD}
C {lab_pin.sym} 480 290 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 480 260 0 0 {name=l32 lab=VDD}
C {sym/pfet.sym} 720 260 0 0 {name=MP3 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l33 lab=sleep_n}
C {lab_pin.sym} 700 260 0 0 {name=l34 lab=SLEEP}
C {lab_pin.sym} 740 290 0 0 {name=l35 lab=sleep_pstack}
C {lab_pin.sym} 740 260 0 0 {name=l36 lab=VDD}
C {sym/pfet.sym} 980 260 0 0 {name=MP4 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 230 0 0 {name=l37 lab=sleep_pstack}
C {lab_pin.sym} 960 260 0 0 {name=l38 lab=idle}
C {lab_pin.sym} 1000 290 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1000 260 0 0 {name=l40 lab=VDD}
C {sym/nfet.sym} 1240 260 0 0 {name=MN5 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l41 lab=SLEEP}
C {lab_pin.sym} 1220 260 0 0 {name=l42 lab=sleep_n}
C {lab_pin.sym} 1260 290 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1260 260 0 0 {name=l44 lab=VSS}
C {sym/pfet.sym} 1500 260 0 0 {name=MP5 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l45 lab=SLEEP}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=sleep_n}
C {lab_pin.sym} 1520 290 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1520 260 0 0 {name=l48 lab=VDD}
C {sym/nfet.sym} 200 520 0 0 {name=MN6 w=0.4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l49 lab=sense_n}
C {lab_pin.sym} 180 520 0 0 {name=l50 lab=sleep_n}
C {lab_pin.sym} 220 550 0 0 {name=l51 lab=sense_stack}
C {lab_pin.sym} 220 520 0 0 {name=l52 lab=VSS}
C {sym/nfet.sym} 460 520 0 0 {name=MN7 w=0.4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l53 lab=sense_stack}
C {lab_pin.sym} 440 520 0 0 {name=l54 lab=reset}
C {lab_pin.sym} 480 550 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 480 520 0 0 {name=l56 lab=VSS}
C {sym/pfet.sym} 720 520 0 0 {name=MP6 w=0.4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l57 lab=sense_n}
C {lab_pin.sym} 700 520 0 0 {name=l58 lab=sleep_n}
C {lab_pin.sym} 740 550 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 740 520 0 0 {name=l60 lab=VDD}
C {sym/pfet.sym} 980 520 0 0 {name=MP7 w=0.4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 490 0 0 {name=l61 lab=sense_n}
C {lab_pin.sym} 960 520 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 1000 550 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1000 520 0 0 {name=l64 lab=VDD}
C {sym/nfet.sym} 1240 520 0 0 {name=MN8 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l65 lab=sense}
C {lab_pin.sym} 1220 520 0 0 {name=l66 lab=sense_n}
C {lab_pin.sym} 1260 550 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1260 520 0 0 {name=l68 lab=VSS}
C {sym/pfet.sym} 1500 520 0 0 {name=MP8 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l69 lab=sense}
C {lab_pin.sym} 1480 520 0 0 {name=l70 lab=sense_n}
C {lab_pin.sym} 1520 550 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1520 520 0 0 {name=l72 lab=VDD}
C {sym/pfet.sym} 200 780 0 0 {name=MP9 w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l73 lab=mirror}
C {lab_pin.sym} 180 780 0 0 {name=l74 lab=sense_n}
C {lab_pin.sym} 220 810 0 0 {name=l75 lab=VDDP}
C {lab_pin.sym} 220 780 0 0 {name=l76 lab=VDD}
C {sym/nfet.sym} 460 780 0 0 {name=MN9 w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 750 0 0 {name=l77 lab=mirror}
C {lab_pin.sym} 440 780 0 0 {name=l78 lab=mirror}
C {lab_pin.sym} 480 810 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 480 780 0 0 {name=l80 lab=VSS}
C {sym/nfet.sym} 720 780 0 0 {name=MN10 w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l81 lab=vddp_low}
C {lab_pin.sym} 700 780 0 0 {name=l82 lab=mirror}
C {lab_pin.sym} 740 810 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 740 780 0 0 {name=l84 lab=VSS}
C {sym/pfet.sym} 980 780 0 0 {name=MP10 w=0.45u l=1u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 750 0 0 {name=l85 lab=vddp_low}
C {lab_pin.sym} 960 780 0 0 {name=l86 lab=sense_n}
C {lab_pin.sym} 1000 810 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1000 780 0 0 {name=l88 lab=VDD}
C {sym/pfet.sym} 1240 780 0 0 {name=MP11 w=0.15u l=1u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 750 0 0 {name=l89 lab=vddp_low}
C {lab_pin.sym} 1220 780 0 0 {name=l90 lab=vddp_ok}
C {lab_pin.sym} 1260 810 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1260 780 0 0 {name=l92 lab=VDD}
C {sym/pfet.sym} 1500 780 0 0 {name=MP12 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l93 lab=vddp_low}
C {lab_pin.sym} 1480 780 0 0 {name=l94 lab=sense}
C {lab_pin.sym} 1520 810 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1520 780 0 0 {name=l96 lab=VDD}
C {sym/nfet.sym} 200 1040 0 0 {name=MN11 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l97 lab=vddp_ok}
C {lab_pin.sym} 180 1040 0 0 {name=l98 lab=vddp_low}
C {lab_pin.sym} 220 1070 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 220 1040 0 0 {name=l100 lab=VSS}
C {sym/pfet.sym} 460 1040 0 0 {name=MP13 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1010 0 0 {name=l101 lab=vddp_ok}
C {lab_pin.sym} 440 1040 0 0 {name=l102 lab=vddp_low}
C {lab_pin.sym} 480 1070 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 480 1040 0 0 {name=l104 lab=VDD}
C {sym/nfet.sym} 720 1040 0 0 {name=MN12 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1010 0 0 {name=l105 lab=trip_n}
C {lab_pin.sym} 700 1040 0 0 {name=l106 lab=TRIP}
C {lab_pin.sym} 740 1070 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 740 1040 0 0 {name=l108 lab=VSS}
C {sym/pfet.sym} 980 1040 0 0 {name=MP14 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1010 0 0 {name=l109 lab=trip_n}
C {lab_pin.sym} 960 1040 0 0 {name=l110 lab=TRIP}
C {lab_pin.sym} 1000 1070 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1000 1040 0 0 {name=l112 lab=VDD}
C {sym/nfet.sym} 1240 1040 0 0 {name=MN13 w=0.4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l113 lab=ready_n}
C {lab_pin.sym} 1220 1040 0 0 {name=l114 lab=vddp_ok}
C {lab_pin.sym} 1260 1070 0 0 {name=l115 lab=ready_stack}
C {lab_pin.sym} 1260 1040 0 0 {name=l116 lab=VSS}
C {sym/nfet.sym} 1500 1040 0 0 {name=MN14 w=0.4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l117 lab=ready_stack}
C {lab_pin.sym} 1480 1040 0 0 {name=l118 lab=trip_n}
C {lab_pin.sym} 1520 1070 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 1040 0 0 {name=l120 lab=VSS}
C {sym/pfet.sym} 200 1300 0 0 {name=MP15 w=0.4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l121 lab=ready_n}
C {lab_pin.sym} 180 1300 0 0 {name=l122 lab=vddp_ok}
C {lab_pin.sym} 220 1330 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 220 1300 0 0 {name=l124 lab=VDD}
C {sym/pfet.sym} 460 1300 0 0 {name=MP16 w=0.4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1270 0 0 {name=l125 lab=ready_n}
C {lab_pin.sym} 440 1300 0 0 {name=l126 lab=trip_n}
C {lab_pin.sym} 480 1330 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 480 1300 0 0 {name=l128 lab=VDD}
C {sym/nfet.sym} 720 1300 0 0 {name=MN15 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 0 {name=l129 lab=reset_n}
C {lab_pin.sym} 700 1300 0 0 {name=l130 lab=reset}
C {lab_pin.sym} 740 1330 0 0 {name=l131 lab=reset_stack}
C {lab_pin.sym} 740 1300 0 0 {name=l132 lab=VSS}
C {sym/nfet.sym} 980 1300 0 0 {name=MN16 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 0 {name=l133 lab=reset_stack}
C {lab_pin.sym} 960 1300 0 0 {name=l134 lab=ready_n}
C {lab_pin.sym} 1000 1330 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1000 1300 0 0 {name=l136 lab=VSS}
C {sym/nfet.sym} 1240 1300 0 0 {name=MN17 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 0 {name=l137 lab=reset_n}
C {lab_pin.sym} 1220 1300 0 0 {name=l138 lab=SLEEP}
C {lab_pin.sym} 1260 1330 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1260 1300 0 0 {name=l140 lab=VSS}
C {sym/pfet.sym} 1500 1300 0 0 {name=MP17 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l141 lab=reset_pstack}
C {lab_pin.sym} 1480 1300 0 0 {name=l142 lab=SLEEP}
C {lab_pin.sym} 1520 1330 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1520 1300 0 0 {name=l144 lab=VDD}
C {sym/pfet.sym} 200 1560 0 0 {name=MP18 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l145 lab=reset_n}
C {lab_pin.sym} 180 1560 0 0 {name=l146 lab=reset}
C {lab_pin.sym} 220 1590 0 0 {name=l147 lab=reset_pstack}
C {lab_pin.sym} 220 1560 0 0 {name=l148 lab=VDD}
C {sym/pfet.sym} 460 1560 0 0 {name=MP19 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1530 0 0 {name=l149 lab=reset_n}
C {lab_pin.sym} 440 1560 0 0 {name=l150 lab=ready_n}
C {lab_pin.sym} 480 1590 0 0 {name=l151 lab=reset_pstack}
C {lab_pin.sym} 480 1560 0 0 {name=l152 lab=VDD}
C {sym/nfet.sym} 720 1560 0 0 {name=MN18 w=0.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l153 lab=reset}
C {lab_pin.sym} 700 1560 0 0 {name=l154 lab=reset_n}
C {lab_pin.sym} 740 1590 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 740 1560 0 0 {name=l156 lab=VSS}
C {sym/pfet.sym} 980 1560 0 0 {name=MP20 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1530 0 0 {name=l157 lab=reset}
C {lab_pin.sym} 960 1560 0 0 {name=l158 lab=reset_n}
C {lab_pin.sym} 1000 1590 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1000 1560 0 0 {name=l160 lab=VDD}
C {sym/nfet.sym} 1240 1560 0 0 {name=MN19 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 0 {name=l161 lab=RST}
C {lab_pin.sym} 1220 1560 0 0 {name=l162 lab=reset_n}
C {lab_pin.sym} 1260 1590 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1260 1560 0 0 {name=l164 lab=VSS}
C {sym/pfet.sym} 1500 1560 0 0 {name=MP21 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l165 lab=RST}
C {lab_pin.sym} 1480 1560 0 0 {name=l166 lab=reset_n}
C {lab_pin.sym} 1520 1590 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 1520 1560 0 0 {name=l168 lab=VDD}
C {sym/nfet.sym} 200 1820 0 0 {name=MN20 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1790 0 0 {name=l169 lab=RST_N}
C {lab_pin.sym} 180 1820 0 0 {name=l170 lab=reset}
C {lab_pin.sym} 220 1850 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 220 1820 0 0 {name=l172 lab=VSS}
C {sym/pfet.sym} 460 1820 0 0 {name=MP22 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1790 0 0 {name=l173 lab=RST_N}
C {lab_pin.sym} 440 1820 0 0 {name=l174 lab=reset}
C {lab_pin.sym} 480 1850 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 480 1820 0 0 {name=l176 lab=VDD}
C {sym/nfet.sym} 720 1820 0 0 {name=MN21 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1790 0 0 {name=l177 lab=CLAMP}
C {lab_pin.sym} 700 1820 0 0 {name=l178 lab=reset_n}
C {lab_pin.sym} 740 1850 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 740 1820 0 0 {name=l180 lab=VSS}
C {sym/pfet.sym} 980 1820 0 0 {name=MP23 w=1.2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1790 0 0 {name=l181 lab=CLAMP}
C {lab_pin.sym} 960 1820 0 0 {name=l182 lab=reset_n}
C {lab_pin.sym} 1000 1850 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 1000 1820 0 0 {name=l184 lab=VDD}
C {sym/nfet.sym} 1240 1820 0 0 {name=MN22 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1790 0 0 {name=l185 lab=tmode_n}
C {lab_pin.sym} 1220 1820 0 0 {name=l186 lab=TM}
C {lab_pin.sym} 1260 1850 0 0 {name=l187 lab=tmode_stack1}
C {lab_pin.sym} 1260 1820 0 0 {name=l188 lab=VSS}
C {sym/nfet.sym} 1500 1820 0 0 {name=MN23 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 0 {name=l189 lab=tmode_stack1}
C {lab_pin.sym} 1480 1820 0 0 {name=l190 lab=reset_n}
C {lab_pin.sym} 1520 1850 0 0 {name=l191 lab=tmode_stack2}
C {lab_pin.sym} 1520 1820 0 0 {name=l192 lab=VSS}
C {sym/nfet.sym} 200 2080 0 0 {name=MN24 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2050 0 0 {name=l193 lab=tmode_stack2}
C {lab_pin.sym} 180 2080 0 0 {name=l194 lab=TMODE}
C {lab_pin.sym} 220 2110 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 220 2080 0 0 {name=l196 lab=VSS}
C {sym/nfet.sym} 460 2080 0 0 {name=MN25 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2050 0 0 {name=l197 lab=tmode_stack2}
C {lab_pin.sym} 440 2080 0 0 {name=l198 lab=idle}
C {lab_pin.sym} 480 2110 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 480 2080 0 0 {name=l200 lab=VSS}
C {sym/pfet.sym} 720 2080 0 0 {name=MP24 w=0.4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2050 0 0 {name=l201 lab=tmode_n}
C {lab_pin.sym} 700 2080 0 0 {name=l202 lab=TM}
C {lab_pin.sym} 740 2110 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 740 2080 0 0 {name=l204 lab=VDD}
C {sym/pfet.sym} 980 2080 0 0 {name=MP25 w=0.4u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2050 0 0 {name=l205 lab=tmode_n}
C {lab_pin.sym} 960 2080 0 0 {name=l206 lab=reset_n}
C {lab_pin.sym} 1000 2110 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 1000 2080 0 0 {name=l208 lab=VDD}
C {sym/pfet.sym} 1240 2080 0 0 {name=MP26 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2050 0 0 {name=l209 lab=tmode_n}
C {lab_pin.sym} 1220 2080 0 0 {name=l210 lab=TMODE}
C {lab_pin.sym} 1260 2110 0 0 {name=l211 lab=tmode_pstack}
C {lab_pin.sym} 1260 2080 0 0 {name=l212 lab=VDD}
C {sym/pfet.sym} 1500 2080 0 0 {name=MP27 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 0 {name=l213 lab=tmode_pstack}
C {lab_pin.sym} 1480 2080 0 0 {name=l214 lab=idle}
C {lab_pin.sym} 1520 2110 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 1520 2080 0 0 {name=l216 lab=VDD}
C {sym/nfet.sym} 200 2340 0 0 {name=MN26 w=0.5u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2310 0 0 {name=l217 lab=TMODE}
C {lab_pin.sym} 180 2340 0 0 {name=l218 lab=tmode_n}
C {lab_pin.sym} 220 2370 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 220 2340 0 0 {name=l220 lab=VSS}
C {sym/pfet.sym} 460 2340 0 0 {name=MP28 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2310 0 0 {name=l221 lab=TMODE}
C {lab_pin.sym} 440 2340 0 0 {name=l222 lab=tmode_n}
C {lab_pin.sym} 480 2370 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 480 2340 0 0 {name=l224 lab=VDD}
C {sym/nfet.sym} 720 2340 0 0 {name=MN27 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2310 0 0 {name=l225 lab=qen_n}
C {lab_pin.sym} 700 2340 0 0 {name=l226 lab=sleep_n}
C {lab_pin.sym} 740 2370 0 0 {name=l227 lab=qen_stack1}
C {lab_pin.sym} 740 2340 0 0 {name=l228 lab=VSS}
C {sym/nfet.sym} 980 2340 0 0 {name=MN28 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2310 0 0 {name=l229 lab=qen_stack1}
C {lab_pin.sym} 960 2340 0 0 {name=l230 lab=reset_n}
C {lab_pin.sym} 1000 2370 0 0 {name=l231 lab=qen_stack2}
C {lab_pin.sym} 1000 2340 0 0 {name=l232 lab=VSS}
C {sym/nfet.sym} 1240 2340 0 0 {name=MN29 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2310 0 0 {name=l233 lab=qen_stack2}
C {lab_pin.sym} 1220 2340 0 0 {name=l234 lab=tmode_n}
C {lab_pin.sym} 1260 2370 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 1260 2340 0 0 {name=l236 lab=VSS}
C {sym/pfet.sym} 1500 2340 0 0 {name=MP29 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2310 0 0 {name=l237 lab=qen_n}
C {lab_pin.sym} 1480 2340 0 0 {name=l238 lab=sleep_n}
C {lab_pin.sym} 1520 2370 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 1520 2340 0 0 {name=l240 lab=VDD}
C {sym/pfet.sym} 200 2600 0 0 {name=MP30 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l241 lab=qen_n}
C {lab_pin.sym} 180 2600 0 0 {name=l242 lab=reset_n}
C {lab_pin.sym} 220 2630 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 220 2600 0 0 {name=l244 lab=VDD}
C {sym/pfet.sym} 460 2600 0 0 {name=MP31 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2570 0 0 {name=l245 lab=qen_n}
C {lab_pin.sym} 440 2600 0 0 {name=l246 lab=tmode_n}
C {lab_pin.sym} 480 2630 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 480 2600 0 0 {name=l248 lab=VDD}
C {sym/nfet.sym} 720 2600 0 0 {name=MN30 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2570 0 0 {name=l249 lab=QEN}
C {lab_pin.sym} 700 2600 0 0 {name=l250 lab=qen_n}
C {lab_pin.sym} 740 2630 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 740 2600 0 0 {name=l252 lab=VSS}
C {sym/pfet.sym} 980 2600 0 0 {name=MP32 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2570 0 0 {name=l253 lab=QEN}
C {lab_pin.sym} 960 2600 0 0 {name=l254 lab=qen_n}
C {lab_pin.sym} 1000 2630 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 1000 2600 0 0 {name=l256 lab=VDD}
C {sym/nfet.sym} 200 2900 0 0 {name=MN31 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2870 0 0 {name=l257 lab=idle}
C {lab_pin.sym} 180 2900 0 0 {name=l258 lab=GO}
C {lab_pin.sym} 220 2930 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 220 2900 0 0 {name=l260 lab=VSS}
C {sym/pfet.sym} 460 2900 0 0 {name=MP33 w=0.6u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2870 0 0 {name=l261 lab=idle}
C {lab_pin.sym} 440 2900 0 0 {name=l262 lab=GO}
C {lab_pin.sym} 480 2930 0 0 {name=l263 lab=idle_stack2}
C {lab_pin.sym} 480 2900 0 0 {name=l264 lab=VDD}
T {go joins idle; a third 0.6u series pmos only slows the rise of idle, which merely permits sleep or test mode} 160 2820 0 0 0.2 0.2 {}
T {sense amplifier clear: set by test mode or reset, held until the next access starts, so test-mode decisions never reach Q} 160 3080 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 3160 0 0 {name=MN32 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3130 0 0 {name=l265 lab=clear_n}
C {lab_pin.sym} 180 3160 0 0 {name=l266 lab=TMODE}
C {lab_pin.sym} 220 3190 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 220 3160 0 0 {name=l268 lab=VSS}
C {sym/nfet.sym} 460 3160 0 0 {name=MN33 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3130 0 0 {name=l269 lab=clear_n}
C {lab_pin.sym} 440 3160 0 0 {name=l270 lab=RST}
C {lab_pin.sym} 480 3190 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 480 3160 0 0 {name=l272 lab=VSS}
C {sym/nfet.sym} 720 3160 0 0 {name=MN34 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3130 0 0 {name=l273 lab=clear_n}
C {lab_pin.sym} 700 3160 0 0 {name=l274 lab=CLEAR}
C {lab_pin.sym} 740 3190 0 0 {name=l275 lab=clear_stack}
C {lab_pin.sym} 740 3160 0 0 {name=l276 lab=VSS}
C {sym/nfet.sym} 980 3160 0 0 {name=MN35 w=0.3u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 3130 0 0 {name=l277 lab=clear_stack}
C {lab_pin.sym} 960 3160 0 0 {name=l278 lab=idle}
C {lab_pin.sym} 1000 3190 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1000 3160 0 0 {name=l280 lab=VSS}
C {sym/pfet.sym} 1240 3160 0 0 {name=MP34 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3130 0 0 {name=l281 lab=clear_pstack1}
C {lab_pin.sym} 1220 3160 0 0 {name=l282 lab=TMODE}
C {lab_pin.sym} 1260 3190 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 1260 3160 0 0 {name=l284 lab=VDD}
C {sym/pfet.sym} 1500 3160 0 0 {name=MP35 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3130 0 0 {name=l285 lab=clear_pstack2}
C {lab_pin.sym} 1480 3160 0 0 {name=l286 lab=RST}
C {lab_pin.sym} 1520 3190 0 0 {name=l287 lab=clear_pstack1}
C {lab_pin.sym} 1520 3160 0 0 {name=l288 lab=VDD}
C {sym/pfet.sym} 200 3420 0 0 {name=MP36 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3390 0 0 {name=l289 lab=clear_n}
C {lab_pin.sym} 180 3420 0 0 {name=l290 lab=CLEAR}
C {lab_pin.sym} 220 3450 0 0 {name=l291 lab=clear_pstack2}
C {lab_pin.sym} 220 3420 0 0 {name=l292 lab=VDD}
C {sym/pfet.sym} 460 3420 0 0 {name=MP37 w=0.9u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3390 0 0 {name=l293 lab=clear_n}
C {lab_pin.sym} 440 3420 0 0 {name=l294 lab=idle}
C {lab_pin.sym} 480 3450 0 0 {name=l295 lab=clear_pstack2}
C {lab_pin.sym} 480 3420 0 0 {name=l296 lab=VDD}
T {minimum nmos; pmos stack of three at 0.9u so clear_n rises about as fast as it falls} 160 3340 0 0 0.2 0.2 {}
C {sym/nfet.sym} 720 3420 0 0 {name=MN36 w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3390 0 0 {name=l297 lab=CLEAR}
C {lab_pin.sym} 700 3420 0 0 {name=l298 lab=clear_n}
C {lab_pin.sym} 740 3450 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 740 3420 0 0 {name=l300 lab=VSS}
C {sym/pfet.sym} 980 3420 0 0 {name=MP38 w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 3390 0 0 {name=l301 lab=CLEAR}
C {lab_pin.sym} 960 3420 0 0 {name=l302 lab=clear_n}
C {lab_pin.sym} 1000 3450 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 1000 3420 0 0 {name=l304 lab=VDD}
T {16 sense amplifier clear gates and the se-length wire, about 45 fF, sized as the RST driver} 680 3340 0 0 0.2 0.2 {}
