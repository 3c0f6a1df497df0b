bagrbl energy: four reads of changing data
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/leaves.spice
.include ../spice/control.sp
.include ../spice/decoder.sp
.include ../spice/column.sp
.include ../spice/replica.sp
* test mode never starts, so the counter takes its idle view (outputs tied low, mapped input load)
.include ../build/counter/bagrbl_counter_idle.sp
.include ../spice/bagrbl.sp
.include harness.sp
.include ../build/stim/energy_init.sp
.include ../build/stim/energy_pins.sp
.param vdd=1.2

* the array is powered with fixed content; the other supplies ramp up with PD held high
vvdd vdd 0 pwl(0 0 1n {0.1*vdd} 3n {0.9*vdd} 4n {vdd})
vvdda vdda 0 {vdd}
vvio vio 0 pwl(0 0 1n {0.1*vdd} 3n {0.9*vdd} 4n {vdd})

xb s_clk s_pd s_tm s_we s_trim0 s_trim1 s_a0 s_a1 s_a2 s_a3
+ s_d0 s_d1 s_d2 s_d3 s_d4 s_d5 s_d6 s_d7 s_d8 s_d9 s_d10 s_d11 s_d12 s_d13 s_d14 s_d15
+ clk pd tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdda vio macro_bench

* klu: the same steps and access time as the default solver on the read bench (tt, 1.08 V, 0 C), 12% less CPU
.option method=gear reltol=2e-3 klu
.tran 50p {tstop} uic
.save v(clk) i(vvdd) i(vvdda) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
run
let ivdd = -i(vvdd)
let ivdda = -i(vvdda)
set wr_singlescale
set wr_vecnames
wrdata waves.txt clk ivdd ivdda q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
.end
