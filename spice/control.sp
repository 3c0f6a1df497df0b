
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
* address and data registers need no reset: the predecoders are gated by wlen and the write drivers by WEN,
* and the first edge after a wake loads them; write enable and the dummy keep the kit's reset flop
xicg clkd clkb WE VDDP VSS sg13g2_lgcp_1
xra0 clkb A0 AR0 VDDP VSS dff
xra1 clkb A1 AR1 VDDP VSS dff
xra2 clkb A2 AR2 VDDP VSS dff
xra3 clkb A3 AR3 VDDP VSS dff
xrwe wer clkb WE RST_N VDDP VSS sg13g2_dfrbpq_1
xrd0 clkd D0 DR0 VDDP VSS dff
xrd1 clkd D1 DR1 VDDP VSS dff
xrd2 clkd D2 DR2 VDDP VSS dff
xrd3 clkd D3 DR3 VDDP VSS dff
xrd4 clkd D4 DR4 VDDP VSS dff
xrd5 clkd D5 DR5 VDDP VSS dff
xrd6 clkd D6 DR6 VDDP VSS dff
xrd7 clkd D7 DR7 VDDP VSS dff
xrd8 clkd D8 DR8 VDDP VSS dff
xrd9 clkd D9 DR9 VDDP VSS dff
xrd10 clkd D10 DR10 VDDP VSS dff
xrd11 clkd D11 DR11 VDDP VSS dff
xrd12 clkd D12 DR12 VDDP VSS dff
xrd13 clkd D13 DR13 VDDP VSS dff
xrd14 clkd D14 DR14 VDDP VSS dff
xrd15 clkd D15 DR15 VDDP VSS dff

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
