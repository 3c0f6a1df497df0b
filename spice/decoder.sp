.subckt decoder A0 A1 A2 A3 WLEN RWLEN STOP_N CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP VSS

* address complements
xinv0 A0_N A0 VDDP VSS sg13g2_inv_1
xinv1 A1_N A1 VDDP VSS sg13g2_inv_1
xinv2 A2_N A2 VDDP VSS sg13g2_inv_1
xinv3 A3_N A3 VDDP VSS sg13g2_inv_1

* low predecode, gated by wlen one delay cell (about 0.14 ns at tt) later than the replica row, so the
* stop from rbl ends a read's data wordline with its bitline near half supply instead of the rail
xwlend WLEN_D WLEN VDDP VSS sg13g2_dlygate4sd1_1
xlow0 A0_N A1_N WLEN_D PL0 VDDP VSS pdec3
xlow1 A0 A1_N WLEN_D PL1 VDDP VSS pdec3
xlow2 A0_N A1 WLEN_D PL2 VDDP VSS pdec3
xlow3 A0 A1 WLEN_D PL3 VDDP VSS pdec3

* high predecode
xhigh0 A2_N A3_N PH0 VDDP VSS pdec2
xhigh1 A2 A3_N PH1 VDDP VSS pdec2
xhigh2 A2_N A3 PH2 VDDP VSS pdec2
xhigh3 A2 A3 PH3 VDDP VSS pdec2

* each low line runs past all 16 rows, 2.6 um a row at 0.2 fF/um
cpl0 PL0 VSS 8.3f
cpl1 PL1 VSS 8.3f
cpl2 PL2 VSS 8.3f
cpl3 PL3 VSS 8.3f
* each high line runs past its own 4 rows
cph0 PH0 VSS 2.1f
cph1 PH1 VSS 2.1f
cph2 PH2 VSS 2.1f
cph3 PH3 VSS 2.1f

* stop_n comes back from the replica column, 68 um, and runs down the decoder, 44 um
cstop STOP_N VSS 22f

* row drivers
xrow0 PL0 PH0 CLAMP STOP_N WL0 VDDP VSS rowdrv
xrow1 PL1 PH0 CLAMP STOP_N WL1 VDDP VSS rowdrv
xrow2 PL2 PH0 CLAMP STOP_N WL2 VDDP VSS rowdrv
xrow3 PL3 PH0 CLAMP STOP_N WL3 VDDP VSS rowdrv
xrow4 PL0 PH1 CLAMP STOP_N WL4 VDDP VSS rowdrv
xrow5 PL1 PH1 CLAMP STOP_N WL5 VDDP VSS rowdrv
xrow6 PL2 PH1 CLAMP STOP_N WL6 VDDP VSS rowdrv
xrow7 PL3 PH1 CLAMP STOP_N WL7 VDDP VSS rowdrv
xrow8 PL0 PH2 CLAMP STOP_N WL8 VDDP VSS rowdrv
xrow9 PL1 PH2 CLAMP STOP_N WL9 VDDP VSS rowdrv
xrow10 PL2 PH2 CLAMP STOP_N WL10 VDDP VSS rowdrv
xrow11 PL3 PH2 CLAMP STOP_N WL11 VDDP VSS rowdrv
xrow12 PL0 PH3 CLAMP STOP_N WL12 VDDP VSS rowdrv
xrow13 PL1 PH3 CLAMP STOP_N WL13 VDDP VSS rowdrv
xrow14 PL2 PH3 CLAMP STOP_N WL14 VDDP VSS rowdrv
xrow15 PL3 PH3 CLAMP STOP_N WL15 VDDP VSS rowdrv

* replica row, same gates as a data row
xreplow VDDP VDDP RWLEN RPL VDDP VSS pdec3
* replica predecode line drawn as long as a low line, so rwl tracks the data wordlines
crpl RPL VSS 8.3f
xreprow RPL VDDP CLAMP STOP_N RWL VDDP VSS rowdrv
.ends
