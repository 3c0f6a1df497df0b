
.subckt control CLK A0 A1 A2 A3 WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RST RST_N TMODE TRIP RWL RBLOK
+ AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ BUSY GO REQ WLEN STOP_EN WSTOP PRE_N WEN RD VDDP VSS

* clock edge and buffer
xedge CLK RST TMODE RWL RBLOK BUSY clki REQ VDDP VSS ctl_edge
* buf_4: the register clock spine toggles on every access, and a buf_8 cost read energy
xclkbuf clkb clki VDDP VSS sg13g2_buf_4
* register clock spine past 22 flops, about 150 um
cclkb clkb VSS 30f

* input registers; the data registers clock only on writes, through a latch-based clock gate
xicg clkd clkb WE VDDP VSS sg13g2_lgcp_1
xra0 AR0 clkb A0 RST_N VDDP VSS sg13g2_dfrbpq_1
xra1 AR1 clkb A1 RST_N VDDP VSS sg13g2_dfrbpq_1
xra2 AR2 clkb A2 RST_N VDDP VSS sg13g2_dfrbpq_1
xra3 AR3 clkb A3 RST_N VDDP VSS sg13g2_dfrbpq_1
xrwe wer clkb WE RST_N VDDP VSS sg13g2_dfrbpq_1
xrd0 DR0 clkd D0 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd1 DR1 clkd D1 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd2 DR2 clkd D2 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd3 DR3 clkd D3 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd4 DR4 clkd D4 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd5 DR5 clkd D5 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd6 DR6 clkd D6 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd7 DR7 clkd D7 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd8 DR8 clkd D8 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd9 DR9 clkd D9 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd10 DR10 clkd D10 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd11 DR11 clkd D11 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd12 DR12 clkd D12 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd13 DR13 clkd D13 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd14 DR14 clkd D14 RST_N VDDP VSS sg13g2_dfrbpq_1
xrd15 DR15 clkd D15 RST_N VDDP VSS sg13g2_dfrbpq_1

* dummy register and access latch
* the dummy flop sits with the input registers, so BUSY cannot rise before they have switched
xtie one VDDP VSS sg13g2_tiehi
xrgo go clkb one gorst_n VDDP VSS sg13g2_dfrbpq_1
xacc go done RST TMODE BUSY gorst_n VDDP VSS access_latch
xwdly TRIP wer TMODE done WSTOP VDDP VSS ctl_wdly

* wordline enable
xwlen BUSY done WLEN VDDP VSS ctl_wlen
* wlen runs to the low predecoder and the replica row, about 60 um
cwlen WLEN VSS 12f

* read stop enable; a write stops on WSTOP from the write-end delay, test mode keeps its wordline
xstopen STOP_EN RD tmode_n VDDP VSS sg13g2_and2_1

* precharge off from BUSY until the replica wordline is low again
xtmn tmode_n TMODE VDDP VSS sg13g2_inv_1
xpre pre_raw_n RWL tmode_n BUSY VDDP VSS sg13g2_a21oi_1
* inv_4: PRE_N carries 16 precharges of 1.3 um of PMOS gate, two se_gen gates and 13 fF of spine
xprebuf PRE_N pre_raw_n VDDP VSS sg13g2_inv_4

* write enable and read select
xwen wen_raw BUSY wer VDDP VSS sg13g2_and2_1
xwenbuf WEN wen_raw VDDP VSS sg13g2_buf_8
xrd RD wer VDDP VSS sg13g2_inv_1
.ends control
