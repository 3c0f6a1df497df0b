bagrbl energy: four reads of changing data
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/leaves.spice
.include ../spice/control.sp
.include ../spice/decoder.sp
.include ../spice/column.sp
.include ../spice/replica.sp
.include ../spice/bagrbl.sp
.include harness.sp
.param vdd=1.2

* the macro's supplies ramp up with PD held high; the bench logic is already up
vvdd vdd 0 pwl(0 0 2n {vdd})
vvdda vdda 0 pwl(0 0 2n {vdd})
vvio vio 0 {vdd}

.model pattern d_source(input_file="$ROOT/build/stim/energy.vec")
asrc [c_clk c_pd c_tm c_we c_t0 c_t1 c_a0 c_a1 c_a2 c_a3 c_d0 c_d1 c_d2 c_d3 c_d4 c_d5 c_d6 c_d7
+ c_d8 c_d9 c_d10 c_d11 c_d12 c_d13 c_d14 c_d15] pattern
xb c_clk c_pd c_tm c_we c_t0 c_t1 c_a0 c_a1 c_a2 c_a3 c_d0 c_d1 c_d2 c_d3 c_d4 c_d5 c_d6 c_d7
+ c_d8 c_d9 c_d10 c_d11 c_d12 c_d13 c_d14 c_d15
+ clk pd tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdda vio macro_bench

.option method=gear reltol=2e-3
.tran 200p 62n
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
