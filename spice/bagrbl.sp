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

* a read's wordlines end two gates after rbl trips, a write's two gates after DONE
xstop RBL STOP_EN WSTOP STOP_N VDDP VSS wl_stop

* data columns
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR0 WEN SE CLEAR QEN Q0 VDDP VDDA VDD VSS column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR1 WEN SE CLEAR QEN Q1 VDDP VDDA VDD VSS column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR2 WEN SE CLEAR QEN Q2 VDDP VDDA VDD VSS column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR3 WEN SE CLEAR QEN Q3 VDDP VDDA VDD VSS column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR4 WEN SE CLEAR QEN Q4 VDDP VDDA VDD VSS column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR5 WEN SE CLEAR QEN Q5 VDDP VDDA VDD VSS column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR6 WEN SE CLEAR QEN Q6 VDDP VDDA VDD VSS column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR7 WEN SE CLEAR QEN Q7 VDDP VDDA VDD VSS column
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR8 WEN SE CLEAR QEN Q8 VDDP VDDA VDD VSS column
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR9 WEN SE CLEAR QEN Q9 VDDP VDDA VDD VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR10 WEN SE CLEAR QEN Q10 VDDP VDDA VDD VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR11 WEN SE CLEAR QEN Q11 VDDP VDDA VDD VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR12 WEN SE CLEAR QEN Q12 VDDP VDDA VDD VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR13 WEN SE CLEAR QEN Q13 VDDP VDDA VDD VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR14 WEN SE CLEAR QEN Q14 VDDP VDDA VDD VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DR15 WEN SE CLEAR QEN Q15 VDDP VDDA VDD VSS column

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
.ends bagrbl
