v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 -140 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 -120 0 0 {name=p3 lab=SE}
C {ipin.sym} 0 -100 0 0 {name=p4 lab=RST}
C {opin.sym} 0 -80 0 0 {name=p5 lab=BIT}
C {iopin.sym} 0 -60 0 0 {name=p6 lab=VDDP}
C {iopin.sym} 0 -40 0 0 {name=p7 lab=VSS}
T {weak tail lowers the pair overdrive, so the latch offset counts less} 160 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 0 0 0 {name=MTAIL w=0.5u l=0.13u ng=1 as=0.2p ad=0.39665p ps=1.8u pd=1.73u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=SE}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {input pair kept small for read energy and bitline load; the split is several times its offset} 460 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 500 0 0 0 {name=MIN0 w=1.5u l=0.2u ng=1 as=0.39665p ad=0.4125p ps=1.73u pd=2.1u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=DRAIN_BL}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=BL}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {matched to MIN0} 760 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 0 0 0 {name=MIN1 w=1.5u l=0.2u ng=1 as=0.39665p ad=0.4125p ps=1.73u pd=2.1u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=DRAIN_BLB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=BLB}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {latch nmos a little long for matching, its offset reaches the input about 1.3 times} 1060 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 0 0 0 {name=MNL0 w=1u l=0.2u ng=1 as=0.4125p ad=0.45p ps=2.1u pd=2.9u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l13 lab=OUT_BL}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=OUT_BLB}
C {lab_pin.sym} 1120 30 0 0 {name=l15 lab=DRAIN_BL}
C {lab_pin.sym} 1120 0 0 0 {name=l16 lab=VSS}
T {matched to MNL0} 160 265 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 220 0 0 {name=MNL1 w=1u l=0.2u ng=1 as=0.4125p ad=0.45p ps=2.1u pd=2.9u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l17 lab=OUT_BLB}
C {lab_pin.sym} 180 220 0 0 {name=l18 lab=OUT_BL}
C {lab_pin.sym} 220 250 0 0 {name=l19 lab=DRAIN_BLB}
C {lab_pin.sym} 220 220 0 0 {name=l20 lab=VSS}
T {pulls the winning output to the rail against the weak tail} 460 265 0 0 0.2 0.2 {}
C {sym/pfet.sym} 500 220 0 0 {name=MPL0 w=0.6u l=0.13u ng=1 as=0.291p ad=0.1825p ps=2.17u pd=1.27u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l21 lab=OUT_BL}
C {lab_pin.sym} 480 220 0 0 {name=l22 lab=OUT_BLB}
C {lab_pin.sym} 520 250 0 0 {name=l23 lab=VDDP}
C {lab_pin.sym} 520 220 0 0 {name=l24 lab=VDDP}
T {matched to MPL0} 760 265 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 220 0 0 {name=MPL1 w=0.6u l=0.13u ng=1 as=0.291p ad=0.1825p ps=2.17u pd=1.27u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l25 lab=OUT_BLB}
C {lab_pin.sym} 780 220 0 0 {name=l26 lab=OUT_BL}
C {lab_pin.sym} 820 250 0 0 {name=l27 lab=VDDP}
C {lab_pin.sym} 820 220 0 0 {name=l28 lab=VDDP}
T {reset restores the outputs well inside the se low time} 1060 265 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1100 220 0 0 {name=MPR0 w=0.4u l=0.13u ng=1 as=0.134p ad=0.1825p ps=1.07u pd=1.27u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 190 0 0 {name=l29 lab=OUT_BL}
C {lab_pin.sym} 1080 220 0 0 {name=l30 lab=SE}
C {lab_pin.sym} 1120 250 0 0 {name=l31 lab=VDDP}
C {lab_pin.sym} 1120 220 0 0 {name=l32 lab=VDDP}
T {same as MPR0} 160 485 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 440 0 0 {name=MPR1 w=0.4u l=0.13u ng=1 as=0.134p ad=0.1825p ps=1.07u pd=1.27u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l33 lab=OUT_BLB}
C {lab_pin.sym} 180 440 0 0 {name=l34 lab=SE}
C {lab_pin.sym} 220 470 0 0 {name=l35 lab=VDDP}
C {lab_pin.sym} 220 440 0 0 {name=l36 lab=VDDP}
T {clears the pair drains against memory} 460 485 0 0 0.2 0.2 {}
C {sym/pfet.sym} 500 440 0 0 {name=MPR2 w=0.4u l=0.13u ng=1 as=0.134p ad=0.194p ps=1.07u pd=1.77u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l37 lab=DRAIN_BL}
C {lab_pin.sym} 480 440 0 0 {name=l38 lab=SE}
C {lab_pin.sym} 520 470 0 0 {name=l39 lab=VDDP}
C {lab_pin.sym} 520 440 0 0 {name=l40 lab=VDDP}
T {same as MPR2} 760 485 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 440 0 0 {name=MPR3 w=0.4u l=0.13u ng=1 as=0.134p ad=0.194p ps=1.07u pd=1.77u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 0 {name=l41 lab=DRAIN_BLB}
C {lab_pin.sym} 780 440 0 0 {name=l42 lab=SE}
C {lab_pin.sym} 820 470 0 0 {name=l43 lab=VDDP}
C {lab_pin.sym} 820 440 0 0 {name=l44 lab=VDDP}
T {out_bl at the foot of the stack, so its gate sees the same channel in either latch state} 1060 485 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 440 0 0 {name=MNS1 w=0.3u l=0.13u ng=1 as=0.1455p ad=0.1005p ps=1.57u pd=0.97u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 410 0 0 {name=l45 lab=STACK_SET}
C {lab_pin.sym} 1080 440 0 0 {name=l46 lab=OUT_BL}
C {lab_pin.sym} 1120 470 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 440 0 0 {name=l48 lab=VSS}
T {set nand, minimum devices: the latch only holds and drives the qout gate} 160 705 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 660 0 0 {name=MNS0 w=0.3u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=0.97u pd=0.97u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l49 lab=BIT}
C {lab_pin.sym} 180 660 0 0 {name=l50 lab=BIT_N}
C {lab_pin.sym} 220 690 0 0 {name=l51 lab=STACK_SET}
C {lab_pin.sym} 220 660 0 0 {name=l52 lab=VSS}
T {reset pulls BIT low over any set} 460 705 0 0 0.2 0.2 {}
C {sym/nfet.sym} 500 660 0 0 {name=MNS2 w=0.3u l=0.13u ng=1 as=0.1455p ad=0.1005p ps=1.57u pd=0.97u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l53 lab=BIT}
C {lab_pin.sym} 480 660 0 0 {name=l54 lab=RST}
C {lab_pin.sym} 520 690 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 520 660 0 0 {name=l56 lab=VSS}
T {reset also opens the pull-up, so RST dominates while se keeps firing} 760 705 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 660 0 0 {name=MPS2 w=0.3u l=0.13u ng=1 as=0.1455p ad=0.1005p ps=1.57u pd=0.97u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l57 lab=PULL_SET}
C {lab_pin.sym} 780 660 0 0 {name=l58 lab=RST}
C {lab_pin.sym} 820 690 0 0 {name=l59 lab=VDDP}
C {lab_pin.sym} 820 660 0 0 {name=l60 lab=VDDP}
T {matched to MPC0, equal load on both outputs} 1060 705 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1100 660 0 0 {name=MPS0 w=0.3u l=0.13u ng=1 as=0.1455p ad=0.1005p ps=1.57u pd=0.97u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 630 0 0 {name=l61 lab=BIT}
C {lab_pin.sym} 1080 660 0 0 {name=l62 lab=OUT_BL}
C {lab_pin.sym} 1120 690 0 0 {name=l63 lab=PULL_SET}
C {lab_pin.sym} 1120 660 0 0 {name=l64 lab=VDDP}
T {minimum, it only holds BIT high} 160 925 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 880 0 0 {name=MPS1 w=0.3u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=0.97u pd=0.97u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l65 lab=BIT}
C {lab_pin.sym} 180 880 0 0 {name=l66 lab=BIT_N}
C {lab_pin.sym} 220 910 0 0 {name=l67 lab=PULL_SET}
C {lab_pin.sym} 220 880 0 0 {name=l68 lab=VDDP}
T {matched to MNS1} 460 925 0 0 0.2 0.2 {}
C {sym/nfet.sym} 500 880 0 0 {name=MNC1 w=0.3u l=0.13u ng=1 as=0.1455p ad=0.1005p ps=1.57u pd=0.97u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l69 lab=STACK_CLEAR}
C {lab_pin.sym} 480 880 0 0 {name=l70 lab=OUT_BLB}
C {lab_pin.sym} 520 910 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 520 880 0 0 {name=l72 lab=VSS}
T {matched to MNS0, clear nand} 760 925 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 880 0 0 {name=MNC0 w=0.3u l=0.13u ng=1 as=0.1005p ad=0.1455p ps=0.97u pd=1.57u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 850 0 0 {name=l73 lab=BIT_N}
C {lab_pin.sym} 780 880 0 0 {name=l74 lab=BIT}
C {lab_pin.sym} 820 910 0 0 {name=l75 lab=STACK_CLEAR}
C {lab_pin.sym} 820 880 0 0 {name=l76 lab=VSS}
T {matched to MPS0} 1060 925 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1100 880 0 0 {name=MPC0 w=0.3u l=0.13u ng=1 as=0.1455p ad=0.1005p ps=1.57u pd=0.97u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 850 0 0 {name=l77 lab=BIT_N}
C {lab_pin.sym} 1080 880 0 0 {name=l78 lab=OUT_BLB}
C {lab_pin.sym} 1120 910 0 0 {name=l79 lab=VDDP}
C {lab_pin.sym} 1120 880 0 0 {name=l80 lab=VDDP}
T {matched to MPS1} 160 1145 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 1100 0 0 {name=MPC1 w=0.3u l=0.13u ng=1 as=0.1455p ad=0.1005p ps=1.57u pd=0.97u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l81 lab=BIT_N}
C {lab_pin.sym} 180 1100 0 0 {name=l82 lab=BIT}
C {lab_pin.sym} 220 1130 0 0 {name=l83 lab=VDDP}
C {lab_pin.sym} 220 1100 0 0 {name=l84 lab=VDDP}
