* column: write 1 and 0, read both back
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../build/netlist/leaves.spice
.include ../../spice/column.sp
.param vdd=1.2
.option num_threads=1

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vdda vdda 0 {vdd}

* read wordline pulse; se follows its falling edge
.param wl_on=0.2n
.param edge=80p

* stimulus, true polarity at each driver input
vrst rst_in 0 pwl(0 {vdd} 1.5n {vdd} {1.5n+edge} 0)
vqen qen_in 0 pwl(0 0 1.5n 0 {1.5n+edge} {vdd})
vd d_in 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0)
vpre pre_in 0 pwl(0 0 2.5n 0 {2.5n+edge} {vdd} 4.2n {vdd} {4.2n+edge} 0
+ 6.5n 0 {6.5n+edge} {vdd} 8.2n {vdd} {8.2n+edge} 0
+ 10.5n 0 {10.5n+edge} {vdd} {11n+wl_on} {vdd} {11n+wl_on+edge} 0
+ 14.5n 0 {14.5n+edge} {vdd} {15n+wl_on} {vdd} {15n+wl_on+edge} 0)
vwen wen_in 0 pwl(0 0 2.6n 0 {2.6n+edge} {vdd} 4.1n {vdd} {4.1n+edge} 0
+ 6.6n 0 {6.6n+edge} {vdd} 8.1n {vdd} {8.1n+edge} 0)
vwl0 wl0_in 0 pwl(0 0 2.9n 0 {2.9n+edge} {vdd} 3.9n {vdd} {3.9n+edge} 0
+ 10.6n 0 {10.6n+edge} {vdd} {10.6n+wl_on} {vdd} {10.6n+wl_on+edge} 0)
vwl1 wl1_in 0 pwl(0 0 6.9n 0 {6.9n+edge} {vdd} 7.9n {vdd} {7.9n+edge} 0
+ 14.6n 0 {14.6n+edge} {vdd} {14.6n+wl_on} {vdd} {14.6n+wl_on+edge} 0)
vse se_in 0 pwl(0 0 {10.65n+wl_on} 0 {10.65n+wl_on+edge} {vdd} {11.3n+wl_on} {vdd} {11.3n+wl_on+edge} 0
+ {14.65n+wl_on} 0 {14.65n+wl_on+edge} {vdd} {15.3n+wl_on} {vdd} {15.3n+wl_on+edge} 0)
vwloff wloff_in 0 0

* drivers, two kit inverters each
xrst0 rst_b rst_in vdd 0 sg13g2_inv_1
xrst1 rst rst_b vdd 0 sg13g2_inv_2
xqen0 qen_b qen_in vdd 0 sg13g2_inv_1
xqen1 qen qen_b vdd 0 sg13g2_inv_2
xd0 d_b d_in vddp 0 sg13g2_inv_1
xd1 d d_b vddp 0 sg13g2_inv_2
xpre0 pre_b pre_in vddp 0 sg13g2_inv_1
xpre1 pre_n pre_b vddp 0 sg13g2_inv_2
xwen0 wen_b wen_in vddp 0 sg13g2_inv_1
xwen1 wen wen_b vddp 0 sg13g2_inv_2
xse0 se_b se_in vddp 0 sg13g2_inv_1
xse1 se se_b vddp 0 sg13g2_inv_2
xwl00 wl0_b wl0_in vddp 0 sg13g2_inv_1
xwl01 wl0 wl0_b vddp 0 sg13g2_inv_4
xwl10 wl1_b wl1_in vddp 0 sg13g2_inv_1
xwl11 wl1 wl1_b vddp 0 sg13g2_inv_4
xwloff0 wloff_b wloff_in vddp 0 sg13g2_inv_1
xwloff1 wloff wloff_b vddp 0 sg13g2_inv_1

* wordline wire of the driven rows
cwl0 wl0 0 14f
cwl1 wl1 0 14f

* se wire across 16 columns
cse se 0 13f

* output pin
cq q 0 25f

xcol wl0 wl1 wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ pre_n d wen se rst qen 0 0 q vddp vdda vdd 0 column

* rows 0 and 1 start opposite to the data written, the rest alternate
.ic v(xcol.x0.q)=0 v(xcol.x0.qb)={vdd} v(xcol.x1.q)={vdd} v(xcol.x1.qb)=0
+ v(xcol.x2.q)=0 v(xcol.x2.qb)={vdd} v(xcol.x3.q)={vdd} v(xcol.x3.qb)=0
+ v(xcol.x4.q)=0 v(xcol.x4.qb)={vdd} v(xcol.x5.q)={vdd} v(xcol.x5.qb)=0
+ v(xcol.x6.q)=0 v(xcol.x6.qb)={vdd} v(xcol.x7.q)={vdd} v(xcol.x7.qb)=0
+ v(xcol.x8.q)=0 v(xcol.x8.qb)={vdd} v(xcol.x9.q)={vdd} v(xcol.x9.qb)=0
+ v(xcol.x10.q)=0 v(xcol.x10.qb)={vdd} v(xcol.x11.q)={vdd} v(xcol.x11.qb)=0
+ v(xcol.x12.q)=0 v(xcol.x12.qb)={vdd} v(xcol.x13.q)={vdd} v(xcol.x13.qb)=0
+ v(xcol.x14.q)=0 v(xcol.x14.qb)={vdd} v(xcol.x15.q)={vdd} v(xcol.x15.qb)=0

.tran 20p 18n

.control
run
meas tran vsup find v(vdd) at=1n
let vhalf = vsup/2

* write
meas tran q0_written find v(xcol.x0.q) at=5n
meas tran q1_written find v(xcol.x1.q) at=9n
meas tran write1_bl_ns trig v(wen) val=$&vhalf rise=1 targ v(xcol.blb) val=0.1 fall=1
meas tran write0_bl_ns trig v(wen) val=$&vhalf rise=2 targ v(xcol.bl) val=0.1 fall=1
let write1_bl_ns = write1_bl_ns*1e9
let write0_bl_ns = write0_bl_ns*1e9
echo "q0_written = $&q0_written"
echo "q1_written = $&q1_written"
echo "write1_bl_ns = $&write1_bl_ns"
echo "write0_bl_ns = $&write0_bl_ns"

* reads of row 0 (1) and row 1 (0)
meas tran se0 when v(se)=$&vhalf rise=1
meas tran se1 when v(se)=$&vhalf rise=2
meas tran bl0 find v(xcol.bl) at=$&se0
meas tran blb0 find v(xcol.blb) at=$&se0
meas tran bl1 find v(xcol.bl) at=$&se1
meas tran blb1 find v(xcol.blb) at=$&se1
let split0_mv = (bl0-blb0)*1e3
let split1_mv = (blb1-bl1)*1e3
let look0 = se0+1n
let look1 = se1+1n
meas tran bit0 find v(xcol.bit) at=$&look0
meas tran q0 find v(q) at=$&look0
meas tran bit1 find v(xcol.bit) at=$&look1
meas tran q1 find v(q) at=$&look1
let read0_pass = (bit0 gt vhalf) and (q0 gt vhalf)
let read1_pass = (bit1 lt vhalf) and (q1 lt vhalf)
meas tran tq0 trig v(se) val=$&vhalf rise=1 targ v(q) val=$&vhalf rise=1
meas tran tq1 trig v(se) val=$&vhalf rise=2 targ v(q) val=$&vhalf fall=1
let se_to_q0_ns = tq0*1e9
let se_to_q1_ns = tq1*1e9
echo "split0_mv = $&split0_mv"
echo "split1_mv = $&split1_mv"
echo "bit0 = $&bit0"
echo "q0 = $&q0"
echo "bit1 = $&bit1"
echo "q1 = $&q1"
echo "read0_pass = $&read0_pass"
echo "read1_pass = $&read1_pass"
echo "se_to_q0_ns = $&se_to_q0_ns"
echo "se_to_q1_ns = $&se_to_q1_ns"
.endc
.end
