.subckt bagrbl CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE PD TRIM0 TRIM1 TM
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDA VSS

* always-on domain
xheader SLEEP VDDP VDD VSS aon_header
xaon PD TM BUSY REQ GO TRIP VDDP SLEEP RST RST_N CLAMP TMODE QEN CLEAR VDD VSS aon_ctl

* control
xctl CLK A0 A1 A2 A3 WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RST RST_N TMODE TRIP RWL RBLOK
+ AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ BUSY GO REQ WLEN STOP_EN WSTOP PRE_N WEN RD VDDP VSS control

* row decoder
xdec AR0 AR1 AR2 AR3 WLEN RWLEN STOP_N CLAMP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP VSS decoder

* replica column and sense-enable generator
xrep RBL RWL RPRE_N TRIM0 TRIM1 VDDP VDDA VSS replica_col
xse RBL WLEN PRE_N TMODE RD RWL TRIP SE RWLEN RPRE_N RBLOK VDDP VSS se_gen
xdiv RWLEN divrst DIV VDDP VSS div4
xdivrst divrst TMODE VDDP VSS sg13g2_inv_1

* test-mode counter; its window clock runs only in test mode, so CLK edges cost it nothing otherwise.
* TEN carries test mode to the counter and the Q select from the always-on supply, and keeps their
* load off TMODE, which closes the loop
xten TEN TMODE VDD VSS sg13g2_buf_2
xcntclk CNT_CLK CLK TEN VDDP VSS sg13g2_and2_2
xcntdiv CNT_DIV DIV VDDP VSS sg13g2_buf_4
xcnten CNT_EN TEN VDDP VSS sg13g2_buf_4
* the window pins are shared with the address, gated so that accesses don't toggle the counter's selects
xwin0 WIN0 A0 TEN VDDP VSS sg13g2_and2_1
xwin1 WIN1 A1 TEN VDDP VSS sg13g2_and2_1
xwin2 WIN2 A2 TEN VDDP VSS sg13g2_and2_1
xwin3 WIN3 A3 TEN VDDP VSS sg13g2_and2_1
xcnt CNT_CLK CNT_DIV CNT_EN WIN0 WIN1 WIN2 WIN3
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 VDDP VSS bagrbl_counter

* a read's wordlines end two gates after rbl trips, a write's two gates after DONE
xstop RBL STOP_EN WSTOP STOP_N VDDP VSS wl_stop

* data columns
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR0 WEN SE CLEAR QEN C0 TEN Q0 VDDP VDDA VDD VSS column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR1 WEN SE CLEAR QEN C1 TEN Q1 VDDP VDDA VDD VSS column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR2 WEN SE CLEAR QEN C2 TEN Q2 VDDP VDDA VDD VSS column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR3 WEN SE CLEAR QEN C3 TEN Q3 VDDP VDDA VDD VSS column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR4 WEN SE CLEAR QEN C4 TEN Q4 VDDP VDDA VDD VSS column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR5 WEN SE CLEAR QEN C5 TEN Q5 VDDP VDDA VDD VSS column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR6 WEN SE CLEAR QEN C6 TEN Q6 VDDP VDDA VDD VSS column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR7 WEN SE CLEAR QEN C7 TEN Q7 VDDP VDDA VDD VSS column
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR8 WEN SE CLEAR QEN C8 TEN Q8 VDDP VDDA VDD VSS column
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR9 WEN SE CLEAR QEN C9 TEN Q9 VDDP VDDA VDD VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR10 WEN SE CLEAR QEN C10 TEN Q10 VDDP VDDA VDD VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR11 WEN SE CLEAR QEN C11 TEN Q11 VDDP VDDA VDD VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR12 WEN SE CLEAR QEN C12 TEN Q12 VDDP VDDA VDD VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR13 WEN SE CLEAR QEN C13 TEN Q13 VDDP VDDA VDD VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR14 WEN SE CLEAR QEN C14 TEN Q14 VDDP VDDA VDD VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR15 WEN SE CLEAR QEN C15 TEN Q15 VDDP VDDA VDD VSS column

* wordline wire, 17 cells at 4.0 um
cwl0 WL0 VSS 14f
cwl1 WL1 VSS 14f
cwl2 WL2 VSS 14f
cwl3 WL3 VSS 14f
cwl4 WL4 VSS 14f
cwl5 WL5 VSS 14f
cwl6 WL6 VSS 14f
cwl7 WL7 VSS 14f
cwl8 WL8 VSS 14f
cwl9 WL9 VSS 14f
cwl10 WL10 VSS 14f
cwl11 WL11 VSS 14f
cwl12 WL12 VSS 14f
cwl13 WL13 VSS 14f
cwl14 WL14 VSS 14f
cwl15 WL15 VSS 14f
crwl RWL VSS 14f
* se wire across 16 columns
cse SE VSS 13f
* precharge and write-enable spines across 16 columns
cpre PRE_N VSS 13f
cwen WEN VSS 13f
* clamp line down the decoder, 17 rows at 2.6 um
cclamp CLAMP VSS 9f
* count lines from the counter to their columns, 8 fF on average, and the test-mode select across 16 columns
ccnt0 C0 VSS 8f
ccnt1 C1 VSS 8f
ccnt2 C2 VSS 8f
ccnt3 C3 VSS 8f
ccnt4 C4 VSS 8f
ccnt5 C5 VSS 8f
ccnt6 C6 VSS 8f
ccnt7 C7 VSS 8f
ccnt8 C8 VSS 8f
ccnt9 C9 VSS 8f
ccnt10 C10 VSS 8f
ccnt11 C11 VSS 8f
ccnt12 C12 VSS 8f
ccnt13 C13 VSS 8f
ccnt14 C14 VSS 8f
ccnt15 C15 VSS 8f
cten TEN VSS 13f
.ends bagrbl
