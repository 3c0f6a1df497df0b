.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N D WEN SE CLEAR QEN CNT TEN Q VDDP VDDA VDD VSS

* cells
x0 bl blb WL0 VDDA VSS VSS bitcell
x1 bl blb WL1 VDDA VSS VSS bitcell
x2 bl blb WL2 VDDA VSS VSS bitcell
x3 bl blb WL3 VDDA VSS VSS bitcell
x4 bl blb WL4 VDDA VSS VSS bitcell
x5 bl blb WL5 VDDA VSS VSS bitcell
x6 bl blb WL6 VDDA VSS VSS bitcell
x7 bl blb WL7 VDDA VSS VSS bitcell
x8 bl blb WL8 VDDA VSS VSS bitcell
x9 bl blb WL9 VDDA VSS VSS bitcell
x10 bl blb WL10 VDDA VSS VSS bitcell
x11 bl blb WL11 VDDA VSS VSS bitcell
x12 bl blb WL12 VDDA VSS VSS bitcell
x13 bl blb WL13 VDDA VSS VSS bitcell
x14 bl blb WL14 VDDA VSS VSS bitcell
x15 bl blb WL15 VDDA VSS VSS bitcell

* bitline wire, 16 cells at 2.6 um pitch
cbl bl VSS 8f
cblb blb VSS 8f

* periphery
xpre bl blb PRE_N VDDP precharge
xwrite bl blb D WEN VDDP VSS write_driver
xsense bl blb SE CLEAR bit VDDP VSS sense_amp
xq bit QEN CNT TEN Q VDD VSS qout
.ends column
