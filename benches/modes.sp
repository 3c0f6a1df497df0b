bagrbl modes: test mode entry and exit, PD and TM against clock edges
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/leaves.spice
.include ../spice/control.sp
.include ../spice/decoder.sp
.include ../spice/column.sp
.include ../spice/replica.sp
.include ../build/counter/bagrbl_counter.sp
.include ../spice/bagrbl.sp
.include harness.sp
.include ../build/stim/modes_init.sp
.include ../build/stim/modes_pins.sp
.param vdd=1.2

* the array is powered with fixed content; the other supplies ramp up with PD held high
vvdd vdd 0 pwl(0 0 1n {0.1*vdd} 3n {0.9*vdd} 4n {vdd})
vvdda vdda 0 {vdd}
vvio vio 0 pwl(0 0 1n {0.1*vdd} 3n {0.9*vdd} 4n {vdd})

xb s_clk s_pd s_tm s_we s_trim0 s_trim1 s_a0 s_a1 s_a2 s_a3
+ s_d0 s_d1 s_d2 s_d3 s_d4 s_d5 s_d6 s_d7 s_d8 s_d9 s_d10 s_d11 s_d12 s_d13 s_d14 s_d15
+ clk pd tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdda vio macro_bench

* klu: the same steps and access time as the default solver on the read bench (tt, 1.08 V, 0 C), 12% less CPU
* trtol=20, as on the function bench; the error count is the figure
.option method=gear reltol=2e-3 trtol=20 klu
.tran 50p {tstop} uic
.save v(xb.xm.busy) v(xb.xm.tmode) v(xb.xm.xctl.clki) v(xb.xm.se) v(xb.xm.xcol0.bl) v(xb.xm.xcol0.blb) v(xb.xm.xcol1.bl) v(xb.xm.xcol1.blb) v(xb.xm.xcol2.bl) v(xb.xm.xcol2.blb) v(xb.xm.xcol3.bl) v(xb.xm.xcol3.blb) v(xb.xm.xcol4.bl) v(xb.xm.xcol4.blb) v(xb.xm.xcol5.bl) v(xb.xm.xcol5.blb) v(xb.xm.xcol6.bl) v(xb.xm.xcol6.blb) v(xb.xm.xcol7.bl) v(xb.xm.xcol7.blb) v(xb.xm.xcol8.bl) v(xb.xm.xcol8.blb) v(xb.xm.xcol9.bl) v(xb.xm.xcol9.blb) v(xb.xm.xcol10.bl) v(xb.xm.xcol10.blb) v(xb.xm.xcol11.bl) v(xb.xm.xcol11.blb) v(xb.xm.xcol12.bl) v(xb.xm.xcol12.blb) v(xb.xm.xcol13.bl) v(xb.xm.xcol13.blb) v(xb.xm.xcol14.bl) v(xb.xm.xcol14.blb) v(xb.xm.xcol15.bl) v(xb.xm.xcol15.blb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
run
let busy = v(xb.xm.busy)
let tmode = v(xb.xm.tmode)
let clki = v(xb.xm.xctl.clki)
let se = v(xb.xm.se)
let bl0 = v(xb.xm.xcol0.bl)
let blb0 = v(xb.xm.xcol0.blb)
let bl1 = v(xb.xm.xcol1.bl)
let blb1 = v(xb.xm.xcol1.blb)
let bl2 = v(xb.xm.xcol2.bl)
let blb2 = v(xb.xm.xcol2.blb)
let bl3 = v(xb.xm.xcol3.bl)
let blb3 = v(xb.xm.xcol3.blb)
let bl4 = v(xb.xm.xcol4.bl)
let blb4 = v(xb.xm.xcol4.blb)
let bl5 = v(xb.xm.xcol5.bl)
let blb5 = v(xb.xm.xcol5.blb)
let bl6 = v(xb.xm.xcol6.bl)
let blb6 = v(xb.xm.xcol6.blb)
let bl7 = v(xb.xm.xcol7.bl)
let blb7 = v(xb.xm.xcol7.blb)
let bl8 = v(xb.xm.xcol8.bl)
let blb8 = v(xb.xm.xcol8.blb)
let bl9 = v(xb.xm.xcol9.bl)
let blb9 = v(xb.xm.xcol9.blb)
let bl10 = v(xb.xm.xcol10.bl)
let blb10 = v(xb.xm.xcol10.blb)
let bl11 = v(xb.xm.xcol11.bl)
let blb11 = v(xb.xm.xcol11.blb)
let bl12 = v(xb.xm.xcol12.bl)
let blb12 = v(xb.xm.xcol12.blb)
let bl13 = v(xb.xm.xcol13.bl)
let blb13 = v(xb.xm.xcol13.blb)
let bl14 = v(xb.xm.xcol14.bl)
let blb14 = v(xb.xm.xcol14.blb)
let bl15 = v(xb.xm.xcol15.bl)
let blb15 = v(xb.xm.xcol15.blb)
set wr_singlescale
set wr_vecnames
wrdata waves.txt busy tmode clki se bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
.end
