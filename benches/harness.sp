* pin drivers and loads shared by the macro testbenches

* each pin is driven by two kit inverters from the bench's own supply
.subckt pin_drivers
+ s_clk s_pd s_tm s_we s_trim0 s_trim1 s_a0 s_a1 s_a2 s_a3
+ s_d0 s_d1 s_d2 s_d3 s_d4 s_d5 s_d6 s_d7 s_d8 s_d9 s_d10 s_d11 s_d12 s_d13 s_d14 s_d15
+ clk pd tm we trim0 trim1 a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vio vss
xi0 n_clk s_clk vio vss sg13g2_inv_2
xo0 clk n_clk vio vss sg13g2_inv_4
xi1 n_pd s_pd vio vss sg13g2_inv_1
xo1 pd n_pd vio vss sg13g2_inv_2
xi2 n_tm s_tm vio vss sg13g2_inv_1
xo2 tm n_tm vio vss sg13g2_inv_2
xi3 n_we s_we vio vss sg13g2_inv_1
xo3 we n_we vio vss sg13g2_inv_2
xi4 n_trim0 s_trim0 vio vss sg13g2_inv_1
xo4 trim0 n_trim0 vio vss sg13g2_inv_2
xi5 n_trim1 s_trim1 vio vss sg13g2_inv_1
xo5 trim1 n_trim1 vio vss sg13g2_inv_2
xi6 n_a0 s_a0 vio vss sg13g2_inv_1
xo6 a0 n_a0 vio vss sg13g2_inv_2
xi7 n_a1 s_a1 vio vss sg13g2_inv_1
xo7 a1 n_a1 vio vss sg13g2_inv_2
xi8 n_a2 s_a2 vio vss sg13g2_inv_1
xo8 a2 n_a2 vio vss sg13g2_inv_2
xi9 n_a3 s_a3 vio vss sg13g2_inv_1
xo9 a3 n_a3 vio vss sg13g2_inv_2
xi10 n_d0 s_d0 vio vss sg13g2_inv_1
xo10 d0 n_d0 vio vss sg13g2_inv_2
xi11 n_d1 s_d1 vio vss sg13g2_inv_1
xo11 d1 n_d1 vio vss sg13g2_inv_2
xi12 n_d2 s_d2 vio vss sg13g2_inv_1
xo12 d2 n_d2 vio vss sg13g2_inv_2
xi13 n_d3 s_d3 vio vss sg13g2_inv_1
xo13 d3 n_d3 vio vss sg13g2_inv_2
xi14 n_d4 s_d4 vio vss sg13g2_inv_1
xo14 d4 n_d4 vio vss sg13g2_inv_2
xi15 n_d5 s_d5 vio vss sg13g2_inv_1
xo15 d5 n_d5 vio vss sg13g2_inv_2
xi16 n_d6 s_d6 vio vss sg13g2_inv_1
xo16 d6 n_d6 vio vss sg13g2_inv_2
xi17 n_d7 s_d7 vio vss sg13g2_inv_1
xo17 d7 n_d7 vio vss sg13g2_inv_2
xi18 n_d8 s_d8 vio vss sg13g2_inv_1
xo18 d8 n_d8 vio vss sg13g2_inv_2
xi19 n_d9 s_d9 vio vss sg13g2_inv_1
xo19 d9 n_d9 vio vss sg13g2_inv_2
xi20 n_d10 s_d10 vio vss sg13g2_inv_1
xo20 d10 n_d10 vio vss sg13g2_inv_2
xi21 n_d11 s_d11 vio vss sg13g2_inv_1
xo21 d11 n_d11 vio vss sg13g2_inv_2
xi22 n_d12 s_d12 vio vss sg13g2_inv_1
xo22 d12 n_d12 vio vss sg13g2_inv_2
xi23 n_d13 s_d13 vio vss sg13g2_inv_1
xo23 d13 n_d13 vio vss sg13g2_inv_2
xi24 n_d14 s_d14 vio vss sg13g2_inv_1
xo24 d14 n_d14 vio vss sg13g2_inv_2
xi25 n_d15 s_d15 vio vss sg13g2_inv_1
xo25 d15 n_d15 vio vss sg13g2_inv_2
.ends pin_drivers

* each output pin sees 25 fF of routing and the next stage's input
.subckt pin_loads q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vio vss
cq0 q0 vss 20f
cq1 q1 vss 20f
cq2 q2 vss 20f
cq3 q3 vss 20f
cq4 q4 vss 20f
cq5 q5 vss 20f
cq6 q6 vss 20f
cq7 q7 vss 20f
cq8 q8 vss 20f
cq9 q9 vss 20f
cq10 q10 vss 20f
cq11 q11 vss 20f
cq12 q12 vss 20f
cq13 q13 vss 20f
cq14 q14 vss 20f
cq15 q15 vss 20f
xl0 n_q0 q0 vio vss sg13g2_inv_2
xl1 n_q1 q1 vio vss sg13g2_inv_2
xl2 n_q2 q2 vio vss sg13g2_inv_2
xl3 n_q3 q3 vio vss sg13g2_inv_2
xl4 n_q4 q4 vio vss sg13g2_inv_2
xl5 n_q5 q5 vio vss sg13g2_inv_2
xl6 n_q6 q6 vio vss sg13g2_inv_2
xl7 n_q7 q7 vio vss sg13g2_inv_2
xl8 n_q8 q8 vio vss sg13g2_inv_2
xl9 n_q9 q9 vio vss sg13g2_inv_2
xl10 n_q10 q10 vio vss sg13g2_inv_2
xl11 n_q11 q11 vio vss sg13g2_inv_2
xl12 n_q12 q12 vio vss sg13g2_inv_2
xl13 n_q13 q13 vio vss sg13g2_inv_2
xl14 n_q14 q14 vio vss sg13g2_inv_2
xl15 n_q15 q15 vio vss sg13g2_inv_2
.ends pin_loads

* the macro between its pin drivers and loads
.subckt macro_bench
+ s_clk s_pd s_tm s_we s_trim0 s_trim1 s_a0 s_a1 s_a2 s_a3
+ s_d0 s_d1 s_d2 s_d3 s_d4 s_d5 s_d6 s_d7 s_d8 s_d9 s_d10 s_d11 s_d12 s_d13 s_d14 s_d15
+ clk pd tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdda vio
xdrv s_clk s_pd s_tm s_we s_trim0 s_trim1 s_a0 s_a1 s_a2 s_a3
+ s_d0 s_d1 s_d2 s_d3 s_d4 s_d5 s_d6 s_d7 s_d8 s_d9 s_d10 s_d11 s_d12 s_d13 s_d14 s_d15
+ clk pd tm we trim0 trim1 a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vio 0 pin_drivers
xm clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we pd trim0 trim1 tm
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdda 0 bagrbl
xload q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vio 0 pin_loads
.ends macro_bench
