bagrbl standby: array current with the macro asleep from power-up, settled, and every cell checked
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/leaves.spice
.include ../spice/control.sp
.include ../spice/decoder.sp
.include ../spice/column.sp
.include ../spice/replica.sp
.include ../build/counter/bagrbl_counter.sp
.include ../spice/bagrbl.sp
.include harness.sp
.include ../build/stim/standby_init.sp
.include ../build/stim/standby_pins.sp
.param vdd=1.2

* the array is powered with fixed content; the other supplies ramp up with PD held high
vvdd vdd 0 pwl(0 0 1n {0.1*vdd} 3n {0.9*vdd} 4n {vdd})
vvdda vdda 0 {vdd}
vvio vio 0 pwl(0 0 1n {0.1*vdd} 3n {0.9*vdd} 4n {vdd})

xb s_clk s_pd s_tm s_we s_trim0 s_trim1 s_a0 s_a1 s_a2 s_a3
+ s_d0 s_d1 s_d2 s_d3 s_d4 s_d5 s_d6 s_d7 s_d8 s_d9 s_d10 s_d11 s_d12 s_d13 s_d14 s_d15
+ clk pd tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdda vio macro_bench

* breakpoints every 50 ps through power-up, so the solver keeps small steps there and takes large ones asleep
vgrid tgrid 0 pwl(
+ 0.00n 0 0.05n 1m 0.10n 0 0.15n 1m 0.20n 0 0.25n 1m 0.30n 0 0.35n 1m 0.40n 0 0.45n 1m
+ 0.50n 0 0.55n 1m 0.60n 0 0.65n 1m 0.70n 0 0.75n 1m 0.80n 0 0.85n 1m 0.90n 0 0.95n 1m
+ 1.00n 0 1.05n 1m 1.10n 0 1.15n 1m 1.20n 0 1.25n 1m 1.30n 0 1.35n 1m 1.40n 0 1.45n 1m
+ 1.50n 0 1.55n 1m 1.60n 0 1.65n 1m 1.70n 0 1.75n 1m 1.80n 0 1.85n 1m 1.90n 0 1.95n 1m
+ 2.00n 0 2.05n 1m 2.10n 0 2.15n 1m 2.20n 0 2.25n 1m 2.30n 0 2.35n 1m 2.40n 0 2.45n 1m
+ 2.50n 0 2.55n 1m 2.60n 0 2.65n 1m 2.70n 0 2.75n 1m 2.80n 0 2.85n 1m 2.90n 0 2.95n 1m
+ 3.00n 0 3.05n 1m 3.10n 0 3.15n 1m 3.20n 0 3.25n 1m 3.30n 0 3.35n 1m 3.40n 0 3.45n 1m
+ 3.50n 0 3.55n 1m 3.60n 0 3.65n 1m 3.70n 0 3.75n 1m 3.80n 0 3.85n 1m 3.90n 0 3.95n 1m
+ 4.00n 0 4.05n 1m 4.10n 0 4.15n 1m 4.20n 0 4.25n 1m 4.30n 0 4.35n 1m 4.40n 0 4.45n 1m
+ 4.50n 0 4.55n 1m 4.60n 0 4.65n 1m 4.70n 0 4.75n 1m 4.80n 0 4.85n 1m 4.90n 0 4.95n 1m
+ 5.00n 0 5.05n 1m 5.10n 0 5.15n 1m 5.20n 0 5.25n 1m 5.30n 0 5.35n 1m 5.40n 0 5.45n 1m
+ 5.50n 0 5.55n 1m 5.60n 0 5.65n 1m 5.70n 0 5.75n 1m 5.80n 0 5.85n 1m 5.90n 0 5.95n 1m
+ 6.00n 0 6.05n 1m 6.10n 0 6.15n 1m 6.20n 0 6.25n 1m 6.30n 0 6.35n 1m 6.40n 0 6.45n 1m
+ 6.50n 0 6.55n 1m 6.60n 0 6.65n 1m 6.70n 0 6.75n 1m 6.80n 0 6.85n 1m 6.90n 0 6.95n 1m
+ 7.00n 0 7.05n 1m 7.10n 0 7.15n 1m 7.20n 0 7.25n 1m 7.30n 0 7.35n 1m 7.40n 0 7.45n 1m
+ 7.50n 0 7.55n 1m 7.60n 0 7.65n 1m 7.70n 0 7.75n 1m 7.80n 0 7.85n 1m 7.90n 0 7.95n 1m
+ 8.00n 0)
rgrid tgrid 0 1meg

* klu: the same steps and access time as the default solver on the read bench (tt, 1.08 V, 0 C), 12% less CPU
.option method=gear reltol=2e-3 klu
.tran 1n 20000n 0 20n uic
.save i(vvdda) i(vvdd) v(xb.xm.vddp)
.save v(xb.xm.xcol0.x0.q) v(xb.xm.xcol0.x1.q) v(xb.xm.xcol0.x2.q) v(xb.xm.xcol0.x3.q) v(xb.xm.xcol0.x4.q) v(xb.xm.xcol0.x5.q) v(xb.xm.xcol0.x6.q) v(xb.xm.xcol0.x7.q) v(xb.xm.xcol0.x8.q) v(xb.xm.xcol0.x9.q) v(xb.xm.xcol0.x10.q) v(xb.xm.xcol0.x11.q) v(xb.xm.xcol0.x12.q) v(xb.xm.xcol0.x13.q) v(xb.xm.xcol0.x14.q) v(xb.xm.xcol0.x15.q) v(xb.xm.xcol1.x0.q) v(xb.xm.xcol1.x1.q) v(xb.xm.xcol1.x2.q) v(xb.xm.xcol1.x3.q) v(xb.xm.xcol1.x4.q) v(xb.xm.xcol1.x5.q) v(xb.xm.xcol1.x6.q) v(xb.xm.xcol1.x7.q) v(xb.xm.xcol1.x8.q) v(xb.xm.xcol1.x9.q) v(xb.xm.xcol1.x10.q) v(xb.xm.xcol1.x11.q) v(xb.xm.xcol1.x12.q) v(xb.xm.xcol1.x13.q) v(xb.xm.xcol1.x14.q) v(xb.xm.xcol1.x15.q) v(xb.xm.xcol2.x0.q) v(xb.xm.xcol2.x1.q) v(xb.xm.xcol2.x2.q) v(xb.xm.xcol2.x3.q) v(xb.xm.xcol2.x4.q) v(xb.xm.xcol2.x5.q) v(xb.xm.xcol2.x6.q) v(xb.xm.xcol2.x7.q) v(xb.xm.xcol2.x8.q) v(xb.xm.xcol2.x9.q) v(xb.xm.xcol2.x10.q) v(xb.xm.xcol2.x11.q) v(xb.xm.xcol2.x12.q) v(xb.xm.xcol2.x13.q) v(xb.xm.xcol2.x14.q) v(xb.xm.xcol2.x15.q) v(xb.xm.xcol3.x0.q) v(xb.xm.xcol3.x1.q) v(xb.xm.xcol3.x2.q) v(xb.xm.xcol3.x3.q) v(xb.xm.xcol3.x4.q) v(xb.xm.xcol3.x5.q) v(xb.xm.xcol3.x6.q) v(xb.xm.xcol3.x7.q) v(xb.xm.xcol3.x8.q) v(xb.xm.xcol3.x9.q) v(xb.xm.xcol3.x10.q) v(xb.xm.xcol3.x11.q) v(xb.xm.xcol3.x12.q) v(xb.xm.xcol3.x13.q) v(xb.xm.xcol3.x14.q) v(xb.xm.xcol3.x15.q) v(xb.xm.xcol4.x0.q) v(xb.xm.xcol4.x1.q) v(xb.xm.xcol4.x2.q) v(xb.xm.xcol4.x3.q) v(xb.xm.xcol4.x4.q) v(xb.xm.xcol4.x5.q) v(xb.xm.xcol4.x6.q) v(xb.xm.xcol4.x7.q) v(xb.xm.xcol4.x8.q) v(xb.xm.xcol4.x9.q) v(xb.xm.xcol4.x10.q) v(xb.xm.xcol4.x11.q) v(xb.xm.xcol4.x12.q) v(xb.xm.xcol4.x13.q) v(xb.xm.xcol4.x14.q) v(xb.xm.xcol4.x15.q) v(xb.xm.xcol5.x0.q) v(xb.xm.xcol5.x1.q) v(xb.xm.xcol5.x2.q) v(xb.xm.xcol5.x3.q) v(xb.xm.xcol5.x4.q) v(xb.xm.xcol5.x5.q) v(xb.xm.xcol5.x6.q) v(xb.xm.xcol5.x7.q) v(xb.xm.xcol5.x8.q) v(xb.xm.xcol5.x9.q) v(xb.xm.xcol5.x10.q) v(xb.xm.xcol5.x11.q) v(xb.xm.xcol5.x12.q) v(xb.xm.xcol5.x13.q) v(xb.xm.xcol5.x14.q) v(xb.xm.xcol5.x15.q) v(xb.xm.xcol6.x0.q) v(xb.xm.xcol6.x1.q) v(xb.xm.xcol6.x2.q) v(xb.xm.xcol6.x3.q) v(xb.xm.xcol6.x4.q) v(xb.xm.xcol6.x5.q) v(xb.xm.xcol6.x6.q) v(xb.xm.xcol6.x7.q) v(xb.xm.xcol6.x8.q) v(xb.xm.xcol6.x9.q) v(xb.xm.xcol6.x10.q) v(xb.xm.xcol6.x11.q) v(xb.xm.xcol6.x12.q) v(xb.xm.xcol6.x13.q) v(xb.xm.xcol6.x14.q) v(xb.xm.xcol6.x15.q) v(xb.xm.xcol7.x0.q) v(xb.xm.xcol7.x1.q) v(xb.xm.xcol7.x2.q) v(xb.xm.xcol7.x3.q) v(xb.xm.xcol7.x4.q) v(xb.xm.xcol7.x5.q) v(xb.xm.xcol7.x6.q) v(xb.xm.xcol7.x7.q) v(xb.xm.xcol7.x8.q) v(xb.xm.xcol7.x9.q) v(xb.xm.xcol7.x10.q) v(xb.xm.xcol7.x11.q) v(xb.xm.xcol7.x12.q) v(xb.xm.xcol7.x13.q) v(xb.xm.xcol7.x14.q) v(xb.xm.xcol7.x15.q) v(xb.xm.xcol8.x0.q) v(xb.xm.xcol8.x1.q) v(xb.xm.xcol8.x2.q) v(xb.xm.xcol8.x3.q) v(xb.xm.xcol8.x4.q) v(xb.xm.xcol8.x5.q) v(xb.xm.xcol8.x6.q) v(xb.xm.xcol8.x7.q) v(xb.xm.xcol8.x8.q) v(xb.xm.xcol8.x9.q) v(xb.xm.xcol8.x10.q) v(xb.xm.xcol8.x11.q) v(xb.xm.xcol8.x12.q) v(xb.xm.xcol8.x13.q) v(xb.xm.xcol8.x14.q) v(xb.xm.xcol8.x15.q) v(xb.xm.xcol9.x0.q) v(xb.xm.xcol9.x1.q) v(xb.xm.xcol9.x2.q) v(xb.xm.xcol9.x3.q) v(xb.xm.xcol9.x4.q) v(xb.xm.xcol9.x5.q) v(xb.xm.xcol9.x6.q) v(xb.xm.xcol9.x7.q) v(xb.xm.xcol9.x8.q) v(xb.xm.xcol9.x9.q) v(xb.xm.xcol9.x10.q) v(xb.xm.xcol9.x11.q) v(xb.xm.xcol9.x12.q) v(xb.xm.xcol9.x13.q) v(xb.xm.xcol9.x14.q) v(xb.xm.xcol9.x15.q) v(xb.xm.xcol10.x0.q) v(xb.xm.xcol10.x1.q) v(xb.xm.xcol10.x2.q) v(xb.xm.xcol10.x3.q) v(xb.xm.xcol10.x4.q) v(xb.xm.xcol10.x5.q) v(xb.xm.xcol10.x6.q) v(xb.xm.xcol10.x7.q) v(xb.xm.xcol10.x8.q) v(xb.xm.xcol10.x9.q) v(xb.xm.xcol10.x10.q) v(xb.xm.xcol10.x11.q) v(xb.xm.xcol10.x12.q) v(xb.xm.xcol10.x13.q) v(xb.xm.xcol10.x14.q) v(xb.xm.xcol10.x15.q) v(xb.xm.xcol11.x0.q) v(xb.xm.xcol11.x1.q) v(xb.xm.xcol11.x2.q) v(xb.xm.xcol11.x3.q) v(xb.xm.xcol11.x4.q) v(xb.xm.xcol11.x5.q) v(xb.xm.xcol11.x6.q) v(xb.xm.xcol11.x7.q) v(xb.xm.xcol11.x8.q) v(xb.xm.xcol11.x9.q) v(xb.xm.xcol11.x10.q) v(xb.xm.xcol11.x11.q) v(xb.xm.xcol11.x12.q) v(xb.xm.xcol11.x13.q) v(xb.xm.xcol11.x14.q) v(xb.xm.xcol11.x15.q) v(xb.xm.xcol12.x0.q) v(xb.xm.xcol12.x1.q) v(xb.xm.xcol12.x2.q) v(xb.xm.xcol12.x3.q) v(xb.xm.xcol12.x4.q) v(xb.xm.xcol12.x5.q) v(xb.xm.xcol12.x6.q) v(xb.xm.xcol12.x7.q) v(xb.xm.xcol12.x8.q) v(xb.xm.xcol12.x9.q) v(xb.xm.xcol12.x10.q) v(xb.xm.xcol12.x11.q) v(xb.xm.xcol12.x12.q) v(xb.xm.xcol12.x13.q) v(xb.xm.xcol12.x14.q) v(xb.xm.xcol12.x15.q) v(xb.xm.xcol13.x0.q) v(xb.xm.xcol13.x1.q) v(xb.xm.xcol13.x2.q) v(xb.xm.xcol13.x3.q) v(xb.xm.xcol13.x4.q) v(xb.xm.xcol13.x5.q) v(xb.xm.xcol13.x6.q) v(xb.xm.xcol13.x7.q) v(xb.xm.xcol13.x8.q) v(xb.xm.xcol13.x9.q) v(xb.xm.xcol13.x10.q) v(xb.xm.xcol13.x11.q) v(xb.xm.xcol13.x12.q) v(xb.xm.xcol13.x13.q) v(xb.xm.xcol13.x14.q) v(xb.xm.xcol13.x15.q) v(xb.xm.xcol14.x0.q) v(xb.xm.xcol14.x1.q) v(xb.xm.xcol14.x2.q) v(xb.xm.xcol14.x3.q) v(xb.xm.xcol14.x4.q) v(xb.xm.xcol14.x5.q) v(xb.xm.xcol14.x6.q) v(xb.xm.xcol14.x7.q) v(xb.xm.xcol14.x8.q) v(xb.xm.xcol14.x9.q) v(xb.xm.xcol14.x10.q) v(xb.xm.xcol14.x11.q) v(xb.xm.xcol14.x12.q) v(xb.xm.xcol14.x13.q) v(xb.xm.xcol14.x14.q) v(xb.xm.xcol14.x15.q) v(xb.xm.xcol15.x0.q) v(xb.xm.xcol15.x1.q) v(xb.xm.xcol15.x2.q) v(xb.xm.xcol15.x3.q) v(xb.xm.xcol15.x4.q) v(xb.xm.xcol15.x5.q) v(xb.xm.xcol15.x6.q) v(xb.xm.xcol15.x7.q) v(xb.xm.xcol15.x8.q) v(xb.xm.xcol15.x9.q) v(xb.xm.xcol15.x10.q) v(xb.xm.xcol15.x11.q) v(xb.xm.xcol15.x12.q) v(xb.xm.xcol15.x13.q) v(xb.xm.xcol15.x14.q) v(xb.xm.xcol15.x15.q)

.control
run
let ivdda = -i(vvdda)
let ivdd = -i(vvdd)
let vddp = v(xb.xm.vddp)
let c0_0 = v(xb.xm.xcol0.x0.q)
let c0_1 = v(xb.xm.xcol0.x1.q)
let c0_2 = v(xb.xm.xcol0.x2.q)
let c0_3 = v(xb.xm.xcol0.x3.q)
let c0_4 = v(xb.xm.xcol0.x4.q)
let c0_5 = v(xb.xm.xcol0.x5.q)
let c0_6 = v(xb.xm.xcol0.x6.q)
let c0_7 = v(xb.xm.xcol0.x7.q)
let c0_8 = v(xb.xm.xcol0.x8.q)
let c0_9 = v(xb.xm.xcol0.x9.q)
let c0_10 = v(xb.xm.xcol0.x10.q)
let c0_11 = v(xb.xm.xcol0.x11.q)
let c0_12 = v(xb.xm.xcol0.x12.q)
let c0_13 = v(xb.xm.xcol0.x13.q)
let c0_14 = v(xb.xm.xcol0.x14.q)
let c0_15 = v(xb.xm.xcol0.x15.q)
let c1_0 = v(xb.xm.xcol1.x0.q)
let c1_1 = v(xb.xm.xcol1.x1.q)
let c1_2 = v(xb.xm.xcol1.x2.q)
let c1_3 = v(xb.xm.xcol1.x3.q)
let c1_4 = v(xb.xm.xcol1.x4.q)
let c1_5 = v(xb.xm.xcol1.x5.q)
let c1_6 = v(xb.xm.xcol1.x6.q)
let c1_7 = v(xb.xm.xcol1.x7.q)
let c1_8 = v(xb.xm.xcol1.x8.q)
let c1_9 = v(xb.xm.xcol1.x9.q)
let c1_10 = v(xb.xm.xcol1.x10.q)
let c1_11 = v(xb.xm.xcol1.x11.q)
let c1_12 = v(xb.xm.xcol1.x12.q)
let c1_13 = v(xb.xm.xcol1.x13.q)
let c1_14 = v(xb.xm.xcol1.x14.q)
let c1_15 = v(xb.xm.xcol1.x15.q)
let c2_0 = v(xb.xm.xcol2.x0.q)
let c2_1 = v(xb.xm.xcol2.x1.q)
let c2_2 = v(xb.xm.xcol2.x2.q)
let c2_3 = v(xb.xm.xcol2.x3.q)
let c2_4 = v(xb.xm.xcol2.x4.q)
let c2_5 = v(xb.xm.xcol2.x5.q)
let c2_6 = v(xb.xm.xcol2.x6.q)
let c2_7 = v(xb.xm.xcol2.x7.q)
let c2_8 = v(xb.xm.xcol2.x8.q)
let c2_9 = v(xb.xm.xcol2.x9.q)
let c2_10 = v(xb.xm.xcol2.x10.q)
let c2_11 = v(xb.xm.xcol2.x11.q)
let c2_12 = v(xb.xm.xcol2.x12.q)
let c2_13 = v(xb.xm.xcol2.x13.q)
let c2_14 = v(xb.xm.xcol2.x14.q)
let c2_15 = v(xb.xm.xcol2.x15.q)
let c3_0 = v(xb.xm.xcol3.x0.q)
let c3_1 = v(xb.xm.xcol3.x1.q)
let c3_2 = v(xb.xm.xcol3.x2.q)
let c3_3 = v(xb.xm.xcol3.x3.q)
let c3_4 = v(xb.xm.xcol3.x4.q)
let c3_5 = v(xb.xm.xcol3.x5.q)
let c3_6 = v(xb.xm.xcol3.x6.q)
let c3_7 = v(xb.xm.xcol3.x7.q)
let c3_8 = v(xb.xm.xcol3.x8.q)
let c3_9 = v(xb.xm.xcol3.x9.q)
let c3_10 = v(xb.xm.xcol3.x10.q)
let c3_11 = v(xb.xm.xcol3.x11.q)
let c3_12 = v(xb.xm.xcol3.x12.q)
let c3_13 = v(xb.xm.xcol3.x13.q)
let c3_14 = v(xb.xm.xcol3.x14.q)
let c3_15 = v(xb.xm.xcol3.x15.q)
let c4_0 = v(xb.xm.xcol4.x0.q)
let c4_1 = v(xb.xm.xcol4.x1.q)
let c4_2 = v(xb.xm.xcol4.x2.q)
let c4_3 = v(xb.xm.xcol4.x3.q)
let c4_4 = v(xb.xm.xcol4.x4.q)
let c4_5 = v(xb.xm.xcol4.x5.q)
let c4_6 = v(xb.xm.xcol4.x6.q)
let c4_7 = v(xb.xm.xcol4.x7.q)
let c4_8 = v(xb.xm.xcol4.x8.q)
let c4_9 = v(xb.xm.xcol4.x9.q)
let c4_10 = v(xb.xm.xcol4.x10.q)
let c4_11 = v(xb.xm.xcol4.x11.q)
let c4_12 = v(xb.xm.xcol4.x12.q)
let c4_13 = v(xb.xm.xcol4.x13.q)
let c4_14 = v(xb.xm.xcol4.x14.q)
let c4_15 = v(xb.xm.xcol4.x15.q)
let c5_0 = v(xb.xm.xcol5.x0.q)
let c5_1 = v(xb.xm.xcol5.x1.q)
let c5_2 = v(xb.xm.xcol5.x2.q)
let c5_3 = v(xb.xm.xcol5.x3.q)
let c5_4 = v(xb.xm.xcol5.x4.q)
let c5_5 = v(xb.xm.xcol5.x5.q)
let c5_6 = v(xb.xm.xcol5.x6.q)
let c5_7 = v(xb.xm.xcol5.x7.q)
let c5_8 = v(xb.xm.xcol5.x8.q)
let c5_9 = v(xb.xm.xcol5.x9.q)
let c5_10 = v(xb.xm.xcol5.x10.q)
let c5_11 = v(xb.xm.xcol5.x11.q)
let c5_12 = v(xb.xm.xcol5.x12.q)
let c5_13 = v(xb.xm.xcol5.x13.q)
let c5_14 = v(xb.xm.xcol5.x14.q)
let c5_15 = v(xb.xm.xcol5.x15.q)
let c6_0 = v(xb.xm.xcol6.x0.q)
let c6_1 = v(xb.xm.xcol6.x1.q)
let c6_2 = v(xb.xm.xcol6.x2.q)
let c6_3 = v(xb.xm.xcol6.x3.q)
let c6_4 = v(xb.xm.xcol6.x4.q)
let c6_5 = v(xb.xm.xcol6.x5.q)
let c6_6 = v(xb.xm.xcol6.x6.q)
let c6_7 = v(xb.xm.xcol6.x7.q)
let c6_8 = v(xb.xm.xcol6.x8.q)
let c6_9 = v(xb.xm.xcol6.x9.q)
let c6_10 = v(xb.xm.xcol6.x10.q)
let c6_11 = v(xb.xm.xcol6.x11.q)
let c6_12 = v(xb.xm.xcol6.x12.q)
let c6_13 = v(xb.xm.xcol6.x13.q)
let c6_14 = v(xb.xm.xcol6.x14.q)
let c6_15 = v(xb.xm.xcol6.x15.q)
let c7_0 = v(xb.xm.xcol7.x0.q)
let c7_1 = v(xb.xm.xcol7.x1.q)
let c7_2 = v(xb.xm.xcol7.x2.q)
let c7_3 = v(xb.xm.xcol7.x3.q)
let c7_4 = v(xb.xm.xcol7.x4.q)
let c7_5 = v(xb.xm.xcol7.x5.q)
let c7_6 = v(xb.xm.xcol7.x6.q)
let c7_7 = v(xb.xm.xcol7.x7.q)
let c7_8 = v(xb.xm.xcol7.x8.q)
let c7_9 = v(xb.xm.xcol7.x9.q)
let c7_10 = v(xb.xm.xcol7.x10.q)
let c7_11 = v(xb.xm.xcol7.x11.q)
let c7_12 = v(xb.xm.xcol7.x12.q)
let c7_13 = v(xb.xm.xcol7.x13.q)
let c7_14 = v(xb.xm.xcol7.x14.q)
let c7_15 = v(xb.xm.xcol7.x15.q)
let c8_0 = v(xb.xm.xcol8.x0.q)
let c8_1 = v(xb.xm.xcol8.x1.q)
let c8_2 = v(xb.xm.xcol8.x2.q)
let c8_3 = v(xb.xm.xcol8.x3.q)
let c8_4 = v(xb.xm.xcol8.x4.q)
let c8_5 = v(xb.xm.xcol8.x5.q)
let c8_6 = v(xb.xm.xcol8.x6.q)
let c8_7 = v(xb.xm.xcol8.x7.q)
let c8_8 = v(xb.xm.xcol8.x8.q)
let c8_9 = v(xb.xm.xcol8.x9.q)
let c8_10 = v(xb.xm.xcol8.x10.q)
let c8_11 = v(xb.xm.xcol8.x11.q)
let c8_12 = v(xb.xm.xcol8.x12.q)
let c8_13 = v(xb.xm.xcol8.x13.q)
let c8_14 = v(xb.xm.xcol8.x14.q)
let c8_15 = v(xb.xm.xcol8.x15.q)
let c9_0 = v(xb.xm.xcol9.x0.q)
let c9_1 = v(xb.xm.xcol9.x1.q)
let c9_2 = v(xb.xm.xcol9.x2.q)
let c9_3 = v(xb.xm.xcol9.x3.q)
let c9_4 = v(xb.xm.xcol9.x4.q)
let c9_5 = v(xb.xm.xcol9.x5.q)
let c9_6 = v(xb.xm.xcol9.x6.q)
let c9_7 = v(xb.xm.xcol9.x7.q)
let c9_8 = v(xb.xm.xcol9.x8.q)
let c9_9 = v(xb.xm.xcol9.x9.q)
let c9_10 = v(xb.xm.xcol9.x10.q)
let c9_11 = v(xb.xm.xcol9.x11.q)
let c9_12 = v(xb.xm.xcol9.x12.q)
let c9_13 = v(xb.xm.xcol9.x13.q)
let c9_14 = v(xb.xm.xcol9.x14.q)
let c9_15 = v(xb.xm.xcol9.x15.q)
let c10_0 = v(xb.xm.xcol10.x0.q)
let c10_1 = v(xb.xm.xcol10.x1.q)
let c10_2 = v(xb.xm.xcol10.x2.q)
let c10_3 = v(xb.xm.xcol10.x3.q)
let c10_4 = v(xb.xm.xcol10.x4.q)
let c10_5 = v(xb.xm.xcol10.x5.q)
let c10_6 = v(xb.xm.xcol10.x6.q)
let c10_7 = v(xb.xm.xcol10.x7.q)
let c10_8 = v(xb.xm.xcol10.x8.q)
let c10_9 = v(xb.xm.xcol10.x9.q)
let c10_10 = v(xb.xm.xcol10.x10.q)
let c10_11 = v(xb.xm.xcol10.x11.q)
let c10_12 = v(xb.xm.xcol10.x12.q)
let c10_13 = v(xb.xm.xcol10.x13.q)
let c10_14 = v(xb.xm.xcol10.x14.q)
let c10_15 = v(xb.xm.xcol10.x15.q)
let c11_0 = v(xb.xm.xcol11.x0.q)
let c11_1 = v(xb.xm.xcol11.x1.q)
let c11_2 = v(xb.xm.xcol11.x2.q)
let c11_3 = v(xb.xm.xcol11.x3.q)
let c11_4 = v(xb.xm.xcol11.x4.q)
let c11_5 = v(xb.xm.xcol11.x5.q)
let c11_6 = v(xb.xm.xcol11.x6.q)
let c11_7 = v(xb.xm.xcol11.x7.q)
let c11_8 = v(xb.xm.xcol11.x8.q)
let c11_9 = v(xb.xm.xcol11.x9.q)
let c11_10 = v(xb.xm.xcol11.x10.q)
let c11_11 = v(xb.xm.xcol11.x11.q)
let c11_12 = v(xb.xm.xcol11.x12.q)
let c11_13 = v(xb.xm.xcol11.x13.q)
let c11_14 = v(xb.xm.xcol11.x14.q)
let c11_15 = v(xb.xm.xcol11.x15.q)
let c12_0 = v(xb.xm.xcol12.x0.q)
let c12_1 = v(xb.xm.xcol12.x1.q)
let c12_2 = v(xb.xm.xcol12.x2.q)
let c12_3 = v(xb.xm.xcol12.x3.q)
let c12_4 = v(xb.xm.xcol12.x4.q)
let c12_5 = v(xb.xm.xcol12.x5.q)
let c12_6 = v(xb.xm.xcol12.x6.q)
let c12_7 = v(xb.xm.xcol12.x7.q)
let c12_8 = v(xb.xm.xcol12.x8.q)
let c12_9 = v(xb.xm.xcol12.x9.q)
let c12_10 = v(xb.xm.xcol12.x10.q)
let c12_11 = v(xb.xm.xcol12.x11.q)
let c12_12 = v(xb.xm.xcol12.x12.q)
let c12_13 = v(xb.xm.xcol12.x13.q)
let c12_14 = v(xb.xm.xcol12.x14.q)
let c12_15 = v(xb.xm.xcol12.x15.q)
let c13_0 = v(xb.xm.xcol13.x0.q)
let c13_1 = v(xb.xm.xcol13.x1.q)
let c13_2 = v(xb.xm.xcol13.x2.q)
let c13_3 = v(xb.xm.xcol13.x3.q)
let c13_4 = v(xb.xm.xcol13.x4.q)
let c13_5 = v(xb.xm.xcol13.x5.q)
let c13_6 = v(xb.xm.xcol13.x6.q)
let c13_7 = v(xb.xm.xcol13.x7.q)
let c13_8 = v(xb.xm.xcol13.x8.q)
let c13_9 = v(xb.xm.xcol13.x9.q)
let c13_10 = v(xb.xm.xcol13.x10.q)
let c13_11 = v(xb.xm.xcol13.x11.q)
let c13_12 = v(xb.xm.xcol13.x12.q)
let c13_13 = v(xb.xm.xcol13.x13.q)
let c13_14 = v(xb.xm.xcol13.x14.q)
let c13_15 = v(xb.xm.xcol13.x15.q)
let c14_0 = v(xb.xm.xcol14.x0.q)
let c14_1 = v(xb.xm.xcol14.x1.q)
let c14_2 = v(xb.xm.xcol14.x2.q)
let c14_3 = v(xb.xm.xcol14.x3.q)
let c14_4 = v(xb.xm.xcol14.x4.q)
let c14_5 = v(xb.xm.xcol14.x5.q)
let c14_6 = v(xb.xm.xcol14.x6.q)
let c14_7 = v(xb.xm.xcol14.x7.q)
let c14_8 = v(xb.xm.xcol14.x8.q)
let c14_9 = v(xb.xm.xcol14.x9.q)
let c14_10 = v(xb.xm.xcol14.x10.q)
let c14_11 = v(xb.xm.xcol14.x11.q)
let c14_12 = v(xb.xm.xcol14.x12.q)
let c14_13 = v(xb.xm.xcol14.x13.q)
let c14_14 = v(xb.xm.xcol14.x14.q)
let c14_15 = v(xb.xm.xcol14.x15.q)
let c15_0 = v(xb.xm.xcol15.x0.q)
let c15_1 = v(xb.xm.xcol15.x1.q)
let c15_2 = v(xb.xm.xcol15.x2.q)
let c15_3 = v(xb.xm.xcol15.x3.q)
let c15_4 = v(xb.xm.xcol15.x4.q)
let c15_5 = v(xb.xm.xcol15.x5.q)
let c15_6 = v(xb.xm.xcol15.x6.q)
let c15_7 = v(xb.xm.xcol15.x7.q)
let c15_8 = v(xb.xm.xcol15.x8.q)
let c15_9 = v(xb.xm.xcol15.x9.q)
let c15_10 = v(xb.xm.xcol15.x10.q)
let c15_11 = v(xb.xm.xcol15.x11.q)
let c15_12 = v(xb.xm.xcol15.x12.q)
let c15_13 = v(xb.xm.xcol15.x13.q)
let c15_14 = v(xb.xm.xcol15.x14.q)
let c15_15 = v(xb.xm.xcol15.x15.q)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vddp ivdda ivdd
wrdata cells.txt c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c0_9 c0_10 c0_11 c0_12 c0_13 c0_14 c0_15 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c1_9 c1_10 c1_11 c1_12 c1_13 c1_14 c1_15 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 c2_9 c2_10 c2_11 c2_12 c2_13 c2_14 c2_15 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 c3_7 c3_8 c3_9 c3_10 c3_11 c3_12 c3_13 c3_14 c3_15 c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 c4_7 c4_8 c4_9 c4_10 c4_11 c4_12 c4_13 c4_14 c4_15 c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6 c5_7 c5_8 c5_9 c5_10 c5_11 c5_12 c5_13 c5_14 c5_15 c6_0 c6_1 c6_2 c6_3 c6_4 c6_5 c6_6 c6_7 c6_8 c6_9 c6_10 c6_11 c6_12 c6_13 c6_14 c6_15 c7_0 c7_1 c7_2 c7_3 c7_4 c7_5 c7_6 c7_7 c7_8 c7_9 c7_10 c7_11 c7_12 c7_13 c7_14 c7_15 c8_0 c8_1 c8_2 c8_3 c8_4 c8_5 c8_6 c8_7 c8_8 c8_9 c8_10 c8_11 c8_12 c8_13 c8_14 c8_15 c9_0 c9_1 c9_2 c9_3 c9_4 c9_5 c9_6 c9_7 c9_8 c9_9 c9_10 c9_11 c9_12 c9_13 c9_14 c9_15 c10_0 c10_1 c10_2 c10_3 c10_4 c10_5 c10_6 c10_7 c10_8 c10_9 c10_10 c10_11 c10_12 c10_13 c10_14 c10_15 c11_0 c11_1 c11_2 c11_3 c11_4 c11_5 c11_6 c11_7 c11_8 c11_9 c11_10 c11_11 c11_12 c11_13 c11_14 c11_15 c12_0 c12_1 c12_2 c12_3 c12_4 c12_5 c12_6 c12_7 c12_8 c12_9 c12_10 c12_11 c12_12 c12_13 c12_14 c12_15 c13_0 c13_1 c13_2 c13_3 c13_4 c13_5 c13_6 c13_7 c13_8 c13_9 c13_10 c13_11 c13_12 c13_13 c13_14 c13_15 c14_0 c14_1 c14_2 c14_3 c14_4 c14_5 c14_6 c14_7 c14_8 c14_9 c14_10 c14_11 c14_12 c14_13 c14_14 c14_15 c15_0 c15_1 c15_2 c15_3 c15_4 c15_5 c15_6 c15_7 c15_8 c15_9 c15_10 c15_11 c15_12 c15_13 c15_14 c15_15
.endc
.end
