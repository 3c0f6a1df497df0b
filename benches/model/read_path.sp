bagrbl model bench, read path: BUSY to the replica wordline, the trip, se and Q
.lib cornerMOSlv.lib mos_tt
.include ../../build/netlist/leaves.spice
.include ../../spice/decoder.sp
.include ../../spice/column.sp
.include ../../spice/replica.sp
.param vdd=1.2

* VDDP is an ideal source here, not the header, so the header's droop during an access is left out
vvdd vdd 0 pwl(0 0 0.5n {0.1*vdd} 1.5n {0.9*vdd} 2n {vdd})
vvddp vddp 0 pwl(0 0 0.5n {0.1*vdd} 1.5n {0.9*vdd} 2n {vdd})
vvdda vdda 0 {vdd}

* two reads of row 12 (ones) and row 3 (zeros) at trim code 2, BUSY high from 3 and 8 ns for 2.6 ns
.param edge=80p
vbusy s_busy 0 pwl(0 0 3n 0 {3n+edge} {vdd} 5.6n {vdd} {5.6n+edge} 0
+ 8n 0 {8n+edge} {vdd} 10.6n {vdd} {10.6n+edge} 0)
vtrim0 s_trim0 0 0
vtrim1 s_trim1 0 {vdd}
va01 s_a01 0 pwl(0 0 6.5n 0 {6.5n+edge} {vdd})
va23 s_a23 0 pwl(0 {vdd} 6.5n {vdd} {6.5n+edge} 0)
vclear s_clear 0 pwl(0 {vdd} 2.5n {vdd} {2.5n+edge} 0)
vqen s_qen 0 {vdd}
vlow s_low 0 0

* drivers, two kit inverters each; BUSY's second stage is sized like the access latch's output
xbusy0 busy_b s_busy vddp 0 sg13g2_inv_1
xbusy1 busy busy_b vddp 0 sg13g2_inv_2
xtrim00 trim0_b s_trim0 vdd 0 sg13g2_inv_1
xtrim01 trim0 trim0_b vdd 0 sg13g2_inv_2
xtrim10 trim1_b s_trim1 vdd 0 sg13g2_inv_1
xtrim11 trim1 trim1_b vdd 0 sg13g2_inv_2
xa010 a01_b s_a01 vddp 0 sg13g2_inv_1
xa011 a01 a01_b vddp 0 sg13g2_inv_2
xa230 a23_b s_a23 vddp 0 sg13g2_inv_1
xa231 a23 a23_b vddp 0 sg13g2_inv_2
xclear0 clear_b s_clear vdd 0 sg13g2_inv_1
xclear1 clear clear_b vdd 0 sg13g2_inv_2
xqen0 qen_b s_qen vdd 0 sg13g2_inv_1
xqen1 qen qen_b vdd 0 sg13g2_inv_2
xlow0 low_b s_low vddp 0 sg13g2_inv_1
xlow1 low low_b vddp 0 sg13g2_inv_1

* control's gates on BUSY, TRIP and RWL, as in control.sp; the write enable is low on reads
xwlen busy done wlen vddp 0 ctl_wlen
cwlen wlen 0 12f
xwdly trip low low done wstop vddp 0 ctl_wdly
xedge low low low rwl rblok busy clki req vddp 0 ctl_edge
xtmn tmode_n low vddp 0 sg13g2_inv_1
xpre pre_raw_n rwl tmode_n busy vddp 0 sg13g2_a21oi_1
xprebuf pre_n pre_raw_n vddp 0 sg13g2_inv_4
xwen wen_raw busy low vddp 0 sg13g2_and2_1
xwenbuf wen wen_raw vddp 0 sg13g2_buf_8
xrd rd low vddp 0 sg13g2_inv_1
xstopen stop_en rd tmode_n vddp 0 sg13g2_and2_1

* the always-on domain's idle and trip inputs
xaon low low busy req low trip vddp aon_sleep aon_rst aon_rst_n aon_clamp aon_tmode aon_qen aon_clear vdd 0 aon_ctl

* decoder, with the wire of every wordline
xdec a01 a01 a23 a23 wlen rwlen stop_n low
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddp 0 decoder
cwl0 wl0 0 14f
cwl1 wl1 0 14f
cwl2 wl2 0 14f
cwl3 wl3 0 14f
cwl4 wl4 0 14f
cwl5 wl5 0 14f
cwl6 wl6 0 14f
cwl7 wl7 0 14f
cwl8 wl8 0 14f
cwl9 wl9 0 14f
cwl10 wl10 0 14f
cwl11 wl11 0 14f
cwl12 wl12 0 14f
cwl13 wl13 0 14f
cwl14 wl14 0 14f
cwl15 wl15 0 14f
crwl rwl 0 14f

* replica column, SE generator, wordline stop and the divider on RWLEN
xrep rbl rwl rpre_n trim0 trim1 vddp vdda 0 replica_col
xse rbl wlen pre_n low rd rwl trip se rwlen rpre_n rblok vddp 0 se_gen
xstop rbl stop_en wstop stop_n vddp 0 wl_stop
xdivrst divrst low vddp 0 sg13g2_inv_1
xdiv rwlen divrst div vddp 0 div4
cse se 0 13f
cpren pre_n 0 13f

* the data column read, with its output pin's load
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n low wen se clear qen low low q vddp vdda vdd 0 column
cq q 0 20f
xqload q_b q vdd 0 sg13g2_inv_2

* the other 15 columns: sense amplifiers on se, their bitlines at the end of a read, precharges on pre_n,
* and the cells of the two rows read
xsa1 vddp 0 se clear bit1 vddp 0 sense_amp
xsa2 0 vddp se clear bit2 vddp 0 sense_amp
xsa3 vddp 0 se clear bit3 vddp 0 sense_amp
xsa4 0 vddp se clear bit4 vddp 0 sense_amp
xsa5 vddp 0 se clear bit5 vddp 0 sense_amp
xsa6 0 vddp se clear bit6 vddp 0 sense_amp
xsa7 vddp 0 se clear bit7 vddp 0 sense_amp
xsa8 0 vddp se clear bit8 vddp 0 sense_amp
xsa9 vddp 0 se clear bit9 vddp 0 sense_amp
xsa10 0 vddp se clear bit10 vddp 0 sense_amp
xsa11 vddp 0 se clear bit11 vddp 0 sense_amp
xsa12 0 vddp se clear bit12 vddp 0 sense_amp
xsa13 vddp 0 se clear bit13 vddp 0 sense_amp
xsa14 0 vddp se clear bit14 vddp 0 sense_amp
xsa15 vddp 0 se clear bit15 vddp 0 sense_amp

xpre1 vddp vddp pre_n vddp precharge
xpre2 vddp vddp pre_n vddp precharge
xpre3 vddp vddp pre_n vddp precharge
xpre4 vddp vddp pre_n vddp precharge
xpre5 vddp vddp pre_n vddp precharge
xpre6 vddp vddp pre_n vddp precharge
xpre7 vddp vddp pre_n vddp precharge
xpre8 vddp vddp pre_n vddp precharge
xpre9 vddp vddp pre_n vddp precharge
xpre10 vddp vddp pre_n vddp precharge
xpre11 vddp vddp pre_n vddp precharge
xpre12 vddp vddp pre_n vddp precharge
xpre13 vddp vddp pre_n vddp precharge
xpre14 vddp vddp pre_n vddp precharge
xpre15 vddp vddp pre_n vddp precharge

xc12_1 vddp vddp wl12 vdda 0 0 bitcell
xc12_2 vddp vddp wl12 vdda 0 0 bitcell
xc12_3 vddp vddp wl12 vdda 0 0 bitcell
xc12_4 vddp vddp wl12 vdda 0 0 bitcell
xc12_5 vddp vddp wl12 vdda 0 0 bitcell
xc12_6 vddp vddp wl12 vdda 0 0 bitcell
xc12_7 vddp vddp wl12 vdda 0 0 bitcell
xc12_8 vddp vddp wl12 vdda 0 0 bitcell
xc12_9 vddp vddp wl12 vdda 0 0 bitcell
xc12_10 vddp vddp wl12 vdda 0 0 bitcell
xc12_11 vddp vddp wl12 vdda 0 0 bitcell
xc12_12 vddp vddp wl12 vdda 0 0 bitcell
xc12_13 vddp vddp wl12 vdda 0 0 bitcell
xc12_14 vddp vddp wl12 vdda 0 0 bitcell
xc12_15 vddp vddp wl12 vdda 0 0 bitcell
xc3_1 vddp vddp wl3 vdda 0 0 bitcell
xc3_2 vddp vddp wl3 vdda 0 0 bitcell
xc3_3 vddp vddp wl3 vdda 0 0 bitcell
xc3_4 vddp vddp wl3 vdda 0 0 bitcell
xc3_5 vddp vddp wl3 vdda 0 0 bitcell
xc3_6 vddp vddp wl3 vdda 0 0 bitcell
xc3_7 vddp vddp wl3 vdda 0 0 bitcell
xc3_8 vddp vddp wl3 vdda 0 0 bitcell
xc3_9 vddp vddp wl3 vdda 0 0 bitcell
xc3_10 vddp vddp wl3 vdda 0 0 bitcell
xc3_11 vddp vddp wl3 vdda 0 0 bitcell
xc3_12 vddp vddp wl3 vdda 0 0 bitcell
xc3_13 vddp vddp wl3 vdda 0 0 bitcell
xc3_14 vddp vddp wl3 vdda 0 0 bitcell
xc3_15 vddp vddp wl3 vdda 0 0 bitcell

.ic v(xcol.x0.q)=0 v(xcol.x0.qb)={vdd} v(xcol.x1.q)={vdd} v(xcol.x1.qb)=0
+ v(xcol.x2.q)=0 v(xcol.x2.qb)={vdd} v(xcol.x3.q)=0 v(xcol.x3.qb)={vdd}
+ v(xcol.x4.q)=0 v(xcol.x4.qb)={vdd} v(xcol.x5.q)={vdd} v(xcol.x5.qb)=0
+ v(xcol.x6.q)=0 v(xcol.x6.qb)={vdd} v(xcol.x7.q)={vdd} v(xcol.x7.qb)=0
+ v(xcol.x8.q)=0 v(xcol.x8.qb)={vdd} v(xcol.x9.q)={vdd} v(xcol.x9.qb)=0
+ v(xcol.x10.q)=0 v(xcol.x10.qb)={vdd} v(xcol.x11.q)={vdd} v(xcol.x11.qb)=0
+ v(xcol.x12.q)={vdd} v(xcol.x12.qb)=0 v(xcol.x13.q)={vdd} v(xcol.x13.qb)=0
+ v(xcol.x14.q)=0 v(xcol.x14.qb)={vdd} v(xcol.x15.q)={vdd} v(xcol.x15.qb)=0
+ v(xc12_1.q)={vdd} v(xc12_1.qb)=0 v(xc12_2.q)=0 v(xc12_2.qb)={vdd}
+ v(xc12_3.q)={vdd} v(xc12_3.qb)=0 v(xc12_4.q)=0 v(xc12_4.qb)={vdd}
+ v(xc12_5.q)={vdd} v(xc12_5.qb)=0 v(xc12_6.q)=0 v(xc12_6.qb)={vdd}
+ v(xc12_7.q)={vdd} v(xc12_7.qb)=0 v(xc12_8.q)=0 v(xc12_8.qb)={vdd}
+ v(xc12_9.q)={vdd} v(xc12_9.qb)=0 v(xc12_10.q)=0 v(xc12_10.qb)={vdd}
+ v(xc12_11.q)={vdd} v(xc12_11.qb)=0 v(xc12_12.q)=0 v(xc12_12.qb)={vdd}
+ v(xc12_13.q)={vdd} v(xc12_13.qb)=0 v(xc12_14.q)=0 v(xc12_14.qb)={vdd}
+ v(xc12_15.q)={vdd} v(xc12_15.qb)=0 v(xc3_1.q)=0 v(xc3_1.qb)={vdd}
+ v(xc3_2.q)={vdd} v(xc3_2.qb)=0 v(xc3_3.q)=0 v(xc3_3.qb)={vdd}
+ v(xc3_4.q)={vdd} v(xc3_4.qb)=0 v(xc3_5.q)=0 v(xc3_5.qb)={vdd}
+ v(xc3_6.q)={vdd} v(xc3_6.qb)=0 v(xc3_7.q)=0 v(xc3_7.qb)={vdd}
+ v(xc3_8.q)={vdd} v(xc3_8.qb)=0 v(xc3_9.q)=0 v(xc3_9.qb)={vdd}
+ v(xc3_10.q)={vdd} v(xc3_10.qb)=0 v(xc3_11.q)=0 v(xc3_11.qb)={vdd}
+ v(xc3_12.q)={vdd} v(xc3_12.qb)=0 v(xc3_13.q)=0 v(xc3_13.qb)={vdd}
+ v(xc3_14.q)={vdd} v(xc3_14.qb)=0 v(xc3_15.q)=0 v(xc3_15.qb)={vdd}

.option method=gear reltol=2e-3 klu
.tran 50p 11.5n uic
.save v(busy) v(rwl) v(trip) v(se) v(q) v(rbl) v(trim0) v(trim1)

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt busy rwl trip se q rbl trim0 trim1
.endc
.end
