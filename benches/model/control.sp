bagrbl model bench, control: CLK to BUSY, TRIP to the end of a read and a write, PD to Q at 0
.lib cornerMOSlv.lib mos_tt
.include ../../build/netlist/leaves.spice
.include ../../spice/control.sp
.param vdd=1.2

* VDDP is an ideal source here, not the header, so the header's droop during an access is left out
vvdd vdd 0 pwl(0 0 0.5n {0.1*vdd} 1.5n {0.9*vdd} 2n {vdd})
vvddp vddp 0 pwl(0 0 0.5n {0.1*vdd} 1.5n {0.9*vdd} 2n {vdd})

* wake at 3 ns; a read of row 12 at 6 ns and a write of row 3 at 10.5 ns; PD again at 15 ns.
* the replica path's answer follows each edge: RWL at 1.6 ns, RBLOK low at 1.9, TRIP at 2.0,
* RWL low at 2.6, TRIP low at 3.6 and RBLOK back at 3.8
.param edge=80p
vpd s_pd 0 pwl(0 {vdd} 3n {vdd} {3n+edge} 0 15n 0 {15n+edge} {vdd})
vclk s_clk 0 pwl(0 0 6n 0 {6n+edge} {vdd} 8.25n {vdd} {8.25n+edge} 0 10.5n 0 {10.5n+edge} {vdd}
+ 12.75n {vdd} {12.75n+edge} 0)
vwe s_we 0 pwl(0 0 8.25n 0 {8.25n+edge} {vdd} 12.75n {vdd} {12.75n+edge} 0)
va01 s_a01 0 pwl(0 0 8.25n 0 {8.25n+edge} {vdd})
va23 s_a23 0 pwl(0 {vdd} 8.25n {vdd} {8.25n+edge} 0)
vlow s_low 0 0
vbit s_bit 0 {vdd}
vrwl s_rwl 0 pwl(0 0 7.6n 0 {7.6n+edge} {vdd} 8.6n {vdd} {8.6n+edge} 0
+ 12.1n 0 {12.1n+edge} {vdd} 13.1n {vdd} {13.1n+edge} 0)
vtrip s_trip 0 pwl(0 0 8n 0 {8n+edge} {vdd} 9.6n {vdd} {9.6n+edge} 0
+ 12.5n 0 {12.5n+edge} {vdd} 14.1n {vdd} {14.1n+edge} 0)
vrblok s_rblok 0 pwl(0 {vdd} 7.9n {vdd} {7.9n+edge} 0 9.8n 0 {9.8n+edge} {vdd}
+ 12.4n {vdd} {12.4n+edge} 0 14.3n 0 {14.3n+edge} {vdd})

* pin drivers as in the harness, two kit inverters each; the address pins share two drivers, the data pins one
xclk0 clk_b s_clk vdd 0 sg13g2_inv_2
xclk1 clk clk_b vdd 0 sg13g2_inv_4
xpd0 pd_b s_pd vdd 0 sg13g2_inv_1
xpd1 pd pd_b vdd 0 sg13g2_inv_2
xwe0 we_b s_we vdd 0 sg13g2_inv_1
xwe1 we we_b vdd 0 sg13g2_inv_2
xa010 a01_b s_a01 vdd 0 sg13g2_inv_1
xa011 a01 a01_b vdd 0 sg13g2_inv_2
xa230 a23_b s_a23 vdd 0 sg13g2_inv_1
xa231 a23 a23_b vdd 0 sg13g2_inv_2
xlow0 low_b s_low vdd 0 sg13g2_inv_1
xlow1 low low_b vdd 0 sg13g2_inv_2

* the replica path's outputs, each driven like its own output stage
xrwl0 rwl_b s_rwl vddp 0 sg13g2_inv_1
xrwl1 rwl rwl_b vddp 0 sg13g2_inv_4
xtrip0 trip_b s_trip vddp 0 sg13g2_inv_1
xtrip1 trip trip_b vddp 0 sg13g2_inv_1
xrblok0 rblok_b s_rblok vddp 0 sg13g2_inv_1
xrblok1 rblok rblok_b vddp 0 sg13g2_inv_1
xbit0 bit_b s_bit vddp 0 sg13g2_inv_1
xbit1 bit bit_b vddp 0 sg13g2_inv_1

* always-on control and the control block
xaon pd low busy req go trip vddp sleep rst rst_n clamp tmode qen clear vdd 0 aon_ctl
xctl clk a01 a01 a23 a23 we low low low low low low low low low low low low low low low low
+ rst rst_n tmode trip rwl rblok
+ ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+ busy go req wlen stop_en wstop pre_n wen rd vddp 0 control

* the 16 output gates on QEN, one with its pin's load
xq0 bit qen low tmode q vdd 0 qout
cq q 0 20f
xqload q_b q vdd 0 sg13g2_inv_2
xq1 bit qen low tmode q1 vdd 0 qout
xq2 bit qen low tmode q2 vdd 0 qout
xq3 bit qen low tmode q3 vdd 0 qout
xq4 bit qen low tmode q4 vdd 0 qout
xq5 bit qen low tmode q5 vdd 0 qout
xq6 bit qen low tmode q6 vdd 0 qout
xq7 bit qen low tmode q7 vdd 0 qout
xq8 bit qen low tmode q8 vdd 0 qout
xq9 bit qen low tmode q9 vdd 0 qout
xq10 bit qen low tmode q10 vdd 0 qout
xq11 bit qen low tmode q11 vdd 0 qout
xq12 bit qen low tmode q12 vdd 0 qout
xq13 bit qen low tmode q13 vdd 0 qout
xq14 bit qen low tmode q14 vdd 0 qout
xq15 bit qen low tmode q15 vdd 0 qout

.option method=gear reltol=2e-3 klu
.tran 50p 16.5n uic
.save v(clk) v(pd) v(busy) v(trip) v(q) v(rst)

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt clk pd busy trip q rst
.endc
.end
