v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arm latch: set only while CLK is low, so a clock held high across sleep or test mode makes no edge} 0 -620 0 0 0.25 0.25 {}
T {edge pulse: REQ covers the time until the dummy register reports the access} 0 -590 0 0 0.25 0.25 {}
C {ipin.sym} 0 -520 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 -500 0 0 {name=p2 lab=RST}
C {ipin.sym} 0 -480 0 0 {name=p3 lab=TMODE}
C {ipin.sym} -300 -460 0 0 {name=p9 lab=RWL}
C {ipin.sym} -300 -480 0 0 {name=p8 lab=RBLOK}
C {ipin.sym} -300 -500 0 0 {name=p10 lab=BUSY}
C {opin.sym} 0 -460 0 0 {name=p4 lab=CLKI}
C {opin.sym} 0 -440 0 0 {name=p5 lab=REQ}
C {iopin.sym} 0 -420 0 0 {name=p6 lab=VDDP}
C {iopin.sym} 0 -400 0 0 {name=p7 lab=VSS}
T {disarm nor3 of RST, TMODE and the recovery hold} 180 -380 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 -300 0 0 {name=MP1 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 220 -270 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 220 -300 0 0 {name=l4 lab=VDDP}
C {sym/pfet.sym} 200 -200 0 0 {name=MP2 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=TMODE}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=n6}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VDDP}
C {sym/nfet.sym} 200 0 0 0 {name=MN1 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=dis_n}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
C {sym/nfet.sym} 200 100 0 0 {name=MN2 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=dis_n}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=TMODE}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=VSS}
T {clock inverter} 380 -380 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 -300 0 0 {name=MP3 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 420 -270 0 0 {name=l19 lab=clk_n}
C {lab_pin.sym} 420 -300 0 0 {name=l20 lab=VDDP}
C {sym/nfet.sym} 400 0 0 0 {name=MN3 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=clk_n}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=CLK}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=VSS}
T {arm latch: armed_n = not(dis_n and ((clk_n and busy_n) or (armed and CLK))), transparent while CLK is low} 580 -380 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 -300 0 0 {name=MP4 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 580 -300 0 0 {name=l26 lab=clk_n}
C {lab_pin.sym} 620 -270 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 620 -300 0 0 {name=l28 lab=VDDP}
C {sym/pfet.sym} 600 -200 0 0 {name=MP5 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=armed}
C {lab_pin.sym} 620 -170 0 0 {name=l31 lab=armed_n}
C {lab_pin.sym} 620 -200 0 0 {name=l32 lab=VDDP}
C {sym/pfet.sym} 800 -300 0 0 {name=MP6 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l33 lab=VDDP}
C {lab_pin.sym} 780 -300 0 0 {name=l34 lab=dis_n}
C {lab_pin.sym} 820 -270 0 0 {name=l35 lab=armed_n}
C {lab_pin.sym} 820 -300 0 0 {name=l36 lab=VDDP}
C {sym/nfet.sym} 600 0 0 0 {name=MN4 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=armed_n}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=clk_n}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=n11}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=VSS}
C {sym/nfet.sym} 800 0 0 0 {name=MN5 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l41 lab=armed_n}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=armed}
C {lab_pin.sym} 820 30 0 0 {name=l43 lab=n12}
C {lab_pin.sym} 820 0 0 0 {name=l44 lab=VSS}
C {sym/nfet.sym} 700 100 0 0 {name=MN6 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l45 lab=n3}
C {lab_pin.sym} 680 100 0 0 {name=l46 lab=dis_n}
C {lab_pin.sym} 720 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l48 lab=VSS}
T {latch feedback inverter} 980 -380 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1000 -300 0 0 {name=MP7 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 980 -300 0 0 {name=l50 lab=armed_n}
C {lab_pin.sym} 1020 -270 0 0 {name=l51 lab=armed}
C {lab_pin.sym} 1020 -300 0 0 {name=l52 lab=VDDP}
C {sym/nfet.sym} 1000 0 0 0 {name=MN7 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l53 lab=armed}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=armed_n}
C {lab_pin.sym} 1020 30 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l56 lab=VSS}
T {clock gate nand2, then the output inverter} 1180 -380 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 -300 0 0 {name=MP8 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l57 lab=VDDP}
C {lab_pin.sym} 1180 -300 0 0 {name=l58 lab=CLK}
C {lab_pin.sym} 1220 -270 0 0 {name=l59 lab=clki_n}
C {lab_pin.sym} 1220 -300 0 0 {name=l60 lab=VDDP}
C {sym/pfet.sym} 1400 -300 0 0 {name=MP9 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l61 lab=VDDP}
C {lab_pin.sym} 1380 -300 0 0 {name=l62 lab=armed}
C {lab_pin.sym} 1420 -270 0 0 {name=l63 lab=clki_n}
C {lab_pin.sym} 1420 -300 0 0 {name=l64 lab=VDDP}
C {sym/nfet.sym} 1200 0 0 0 {name=MN8 w=0.6u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l65 lab=clki_n}
C {lab_pin.sym} 1180 0 0 0 {name=l66 lab=CLK}
C {lab_pin.sym} 1220 30 0 0 {name=l67 lab=n4}
C {lab_pin.sym} 1220 0 0 0 {name=l68 lab=VSS}
C {sym/nfet.sym} 1200 100 0 0 {name=MN9 w=0.6u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l69 lab=n4}
C {lab_pin.sym} 1180 100 0 0 {name=l70 lab=armed}
C {lab_pin.sym} 1220 130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l72 lab=VSS}
T {drives the clock buffer and the pulse chain} 1580 -380 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 -300 0 0 {name=MP10 w=1.2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l73 lab=VDDP}
C {lab_pin.sym} 1580 -300 0 0 {name=l74 lab=clki_n}
C {lab_pin.sym} 1620 -270 0 0 {name=l75 lab=CLKI}
C {lab_pin.sym} 1620 -300 0 0 {name=l76 lab=VDDP}
C {sym/nfet.sym} 1600 0 0 0 {name=MN10 w=0.6u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l77 lab=CLKI}
C {lab_pin.sym} 1580 0 0 0 {name=l78 lab=clki_n}
C {lab_pin.sym} 1620 30 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l80 lab=VSS}
T {pulse delay: four long-channel inverters, about 0.4 ns at tt, longer than the dummy register's clock to output} 1780 -380 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 -300 0 0 {name=MP11 w=0.3u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l81 lab=VDDP}
C {lab_pin.sym} 1780 -300 0 0 {name=l82 lab=CLKI}
C {lab_pin.sym} 1820 -270 0 0 {name=l83 lab=d1}
C {lab_pin.sym} 1820 -300 0 0 {name=l84 lab=VDDP}
C {sym/nfet.sym} 1800 0 0 0 {name=MN11 w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l85 lab=d1}
C {lab_pin.sym} 1780 0 0 0 {name=l86 lab=CLKI}
C {lab_pin.sym} 1820 30 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l88 lab=VSS}
C {sym/pfet.sym} 2000 -300 0 0 {name=MP12 w=0.3u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l89 lab=VDDP}
C {lab_pin.sym} 1980 -300 0 0 {name=l90 lab=d1}
C {lab_pin.sym} 2020 -270 0 0 {name=l91 lab=d2}
C {lab_pin.sym} 2020 -300 0 0 {name=l92 lab=VDDP}
C {sym/nfet.sym} 2000 0 0 0 {name=MN12 w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l93 lab=d2}
C {lab_pin.sym} 1980 0 0 0 {name=l94 lab=d1}
C {lab_pin.sym} 2020 30 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l96 lab=VSS}
C {sym/pfet.sym} 2200 -300 0 0 {name=MP13 w=0.3u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l97 lab=VDDP}
C {lab_pin.sym} 2180 -300 0 0 {name=l98 lab=d2}
C {lab_pin.sym} 2220 -270 0 0 {name=l99 lab=d3}
C {lab_pin.sym} 2220 -300 0 0 {name=l100 lab=VDDP}
C {sym/nfet.sym} 2200 0 0 0 {name=MN13 w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l101 lab=d3}
C {lab_pin.sym} 2180 0 0 0 {name=l102 lab=d2}
C {lab_pin.sym} 2220 30 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l104 lab=VSS}
C {sym/pfet.sym} 2400 -300 0 0 {name=MP14 w=0.3u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l105 lab=VDDP}
C {lab_pin.sym} 2380 -300 0 0 {name=l106 lab=d3}
C {lab_pin.sym} 2420 -270 0 0 {name=l107 lab=d4}
C {lab_pin.sym} 2420 -300 0 0 {name=l108 lab=VDDP}
C {sym/nfet.sym} 2400 0 0 0 {name=MN14 w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l109 lab=d4}
C {lab_pin.sym} 2380 0 0 0 {name=l110 lab=d3}
C {lab_pin.sym} 2420 30 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l112 lab=VSS}
T {req nor2: high while CLKI is high and its delayed copy is still low} 2580 -380 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2600 -300 0 0 {name=MP15 w=1.2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 0 {name=l113 lab=VDDP}
C {lab_pin.sym} 2580 -300 0 0 {name=l114 lab=clki_n}
C {lab_pin.sym} 2620 -270 0 0 {name=l115 lab=n5}
C {lab_pin.sym} 2620 -300 0 0 {name=l116 lab=VDDP}
C {sym/pfet.sym} 2600 -200 0 0 {name=MP16 w=1.2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 0 {name=l117 lab=n5}
C {lab_pin.sym} 2580 -200 0 0 {name=l118 lab=d4}
C {lab_pin.sym} 2620 -170 0 0 {name=l119 lab=REQ}
C {lab_pin.sym} 2620 -200 0 0 {name=l120 lab=VDDP}
C {sym/nfet.sym} 2600 0 0 0 {name=MN15 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l121 lab=REQ}
C {lab_pin.sym} 2580 0 0 0 {name=l122 lab=clki_n}
C {lab_pin.sym} 2620 30 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 2620 0 0 0 {name=l124 lab=VSS}
C {sym/nfet.sym} 2800 0 0 0 {name=MN16 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l125 lab=REQ}
C {lab_pin.sym} 2780 0 0 0 {name=l126 lab=d4}
C {lab_pin.sym} 2820 30 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l128 lab=VSS}
C {sym/pfet.sym} 200 400 0 0 {name=MP17 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l129 lab=n6}
C {lab_pin.sym} 180 400 0 0 {name=l130 lab=hold}
C {lab_pin.sym} 220 430 0 0 {name=l131 lab=dis_n}
C {lab_pin.sym} 220 400 0 0 {name=l132 lab=VDDP}
C {sym/nfet.sym} 460 400 0 0 {name=MN17 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l133 lab=dis_n}
C {lab_pin.sym} 440 400 0 0 {name=l134 lab=hold}
C {lab_pin.sym} 480 430 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 480 400 0 0 {name=l136 lab=VSS}
T {third input of the disarm nor, same sizes as the first two; arming is never the critical edge} 160 320 0 0 0.2 0.2 {}
T {recovery hold: set by TMODE, cleared once RBLOK is high and RWL is low, so no read starts on a part-discharged RBL after test mode} 160 600 0 0 0.2 0.2 {}
T {minimum sizes throughout: the hold falls within a few hundred ps and only gates re-arming} 160 630 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 700 0 0 {name=MN18 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l137 lab=rblok_n}
C {lab_pin.sym} 180 700 0 0 {name=l138 lab=RBLOK}
C {lab_pin.sym} 220 730 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 220 700 0 0 {name=l140 lab=VSS}
C {sym/pfet.sym} 460 700 0 0 {name=MP18 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 670 0 0 {name=l141 lab=rblok_n}
C {lab_pin.sym} 440 700 0 0 {name=l142 lab=RBLOK}
C {lab_pin.sym} 480 730 0 0 {name=l143 lab=VDDP}
C {lab_pin.sym} 480 700 0 0 {name=l144 lab=VDDP}
C {sym/nfet.sym} 720 700 0 0 {name=MN19 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 670 0 0 {name=l145 lab=hold_n}
C {lab_pin.sym} 700 700 0 0 {name=l146 lab=TMODE}
C {lab_pin.sym} 740 730 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 740 700 0 0 {name=l148 lab=VSS}
C {sym/nfet.sym} 980 700 0 0 {name=MN20 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l149 lab=hold_n}
C {lab_pin.sym} 960 700 0 0 {name=l150 lab=hold}
C {lab_pin.sym} 1000 730 0 0 {name=l151 lab=n7}
C {lab_pin.sym} 1000 700 0 0 {name=l152 lab=VSS}
C {sym/nfet.sym} 1240 700 0 0 {name=MN21 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 670 0 0 {name=l153 lab=n7}
C {lab_pin.sym} 1220 700 0 0 {name=l154 lab=rblok_n}
C {lab_pin.sym} 1260 730 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1260 700 0 0 {name=l156 lab=VSS}
C {sym/nfet.sym} 1500 700 0 0 {name=MN22 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l157 lab=n7}
C {lab_pin.sym} 1480 700 0 0 {name=l158 lab=RWL}
C {lab_pin.sym} 1520 730 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1520 700 0 0 {name=l160 lab=VSS}
C {sym/pfet.sym} 200 960 0 0 {name=MP19 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l161 lab=n8}
C {lab_pin.sym} 180 960 0 0 {name=l162 lab=TMODE}
C {lab_pin.sym} 220 990 0 0 {name=l163 lab=VDDP}
C {lab_pin.sym} 220 960 0 0 {name=l164 lab=VDDP}
C {sym/pfet.sym} 460 960 0 0 {name=MP20 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 930 0 0 {name=l165 lab=hold_n}
C {lab_pin.sym} 440 960 0 0 {name=l166 lab=hold}
C {lab_pin.sym} 480 990 0 0 {name=l167 lab=n8}
C {lab_pin.sym} 480 960 0 0 {name=l168 lab=VDDP}
C {sym/pfet.sym} 720 960 0 0 {name=MP21 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 0 {name=l169 lab=n9}
C {lab_pin.sym} 700 960 0 0 {name=l170 lab=rblok_n}
C {lab_pin.sym} 740 990 0 0 {name=l171 lab=n8}
C {lab_pin.sym} 740 960 0 0 {name=l172 lab=VDDP}
C {sym/pfet.sym} 980 960 0 0 {name=MP22 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 930 0 0 {name=l173 lab=hold_n}
C {lab_pin.sym} 960 960 0 0 {name=l174 lab=RWL}
C {lab_pin.sym} 1000 990 0 0 {name=l175 lab=n9}
C {lab_pin.sym} 1000 960 0 0 {name=l176 lab=VDDP}
C {sym/nfet.sym} 1240 960 0 0 {name=MN23 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 930 0 0 {name=l177 lab=hold}
C {lab_pin.sym} 1220 960 0 0 {name=l178 lab=hold_n}
C {lab_pin.sym} 1260 990 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1260 960 0 0 {name=l180 lab=VSS}
C {sym/pfet.sym} 1500 960 0 0 {name=MP23 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l181 lab=hold}
C {lab_pin.sym} 1480 960 0 0 {name=l182 lab=hold_n}
C {lab_pin.sym} 1520 990 0 0 {name=l183 lab=VDDP}
C {lab_pin.sym} 1520 960 0 0 {name=l184 lab=VDDP}
T {BUSY disarms the latch at the next CLK low, so no edge during an access clocks the registers, and the register clock is not cut short} 160 1100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 1200 0 0 {name=MP24 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l185 lab=busy_n}
C {lab_pin.sym} 180 1200 0 0 {name=l186 lab=BUSY}
C {lab_pin.sym} 220 1230 0 0 {name=l187 lab=VDDP}
C {lab_pin.sym} 220 1200 0 0 {name=l188 lab=VDDP}
C {sym/nfet.sym} 460 1200 0 0 {name=MN24 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l189 lab=busy_n}
C {lab_pin.sym} 440 1200 0 0 {name=l190 lab=BUSY}
C {lab_pin.sym} 480 1230 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 480 1200 0 0 {name=l192 lab=VSS}
C {sym/pfet.sym} 720 1200 0 0 {name=MP25 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l193 lab=n2}
C {lab_pin.sym} 700 1200 0 0 {name=l194 lab=busy_n}
C {lab_pin.sym} 740 1230 0 0 {name=l195 lab=VDDP}
C {lab_pin.sym} 740 1200 0 0 {name=l196 lab=VDDP}
C {sym/pfet.sym} 980 1200 0 0 {name=MP26 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l197 lab=armed_n}
C {lab_pin.sym} 960 1200 0 0 {name=l198 lab=CLK}
C {lab_pin.sym} 1000 1230 0 0 {name=l199 lab=n2}
C {lab_pin.sym} 1000 1200 0 0 {name=l200 lab=VDDP}
C {sym/nfet.sym} 1240 1200 0 0 {name=MN25 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 0 {name=l201 lab=n11}
C {lab_pin.sym} 1220 1200 0 0 {name=l202 lab=busy_n}
C {lab_pin.sym} 1260 1230 0 0 {name=l203 lab=n3}
C {lab_pin.sym} 1260 1200 0 0 {name=l204 lab=VSS}
C {sym/nfet.sym} 1500 1200 0 0 {name=MN26 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l205 lab=n12}
C {lab_pin.sym} 1480 1200 0 0 {name=l206 lab=CLK}
C {lab_pin.sym} 1520 1230 0 0 {name=l207 lab=n3}
C {lab_pin.sym} 1520 1200 0 0 {name=l208 lab=VSS}
