bagrbl model bench, replica column: trip at each trim code, test-mode entry and the loop at each code
.lib cornerMOSlv.lib mos_tt
.include ../../build/netlist/leaves.spice
.include ../../spice/replica.sp
.param vdd=1.2
.param window=12n

* VDDP is an ideal source here, not the header, so the header's droop during an access is left out
vvdd vdd 0 pwl(0 0 0.5n {0.1*vdd} 1.5n {0.9*vdd} 2n {vdd})
vvddp vddp 0 pwl(0 0 0.5n {0.1*vdd} 1.5n {0.9*vdd} 2n {vdd})
vvdda vdda 0 {vdd}

* wake at 2.5 ns; reads with BUSY high from 5, 10 and 15 ns at codes 0, 1 and 3, each code set while
* idle; test mode from 19.5 ns at code 3 for one and a half windows, then codes 2, 1 and 0 a window each
.param edge=80p
.param tm_on=19.5n
.param code2={tm_on+1.5*window}
vpd s_pd 0 pwl(0 {vdd} 2.5n {vdd} {2.5n+edge} 0)
vbusy s_busy 0 pwl(0 0 5n 0 {5n+edge} {vdd} 7.4n {vdd} {7.4n+edge} 0
+ 10n 0 {10n+edge} {vdd} 12.4n {vdd} {12.4n+edge} 0 15n 0 {15n+edge} {vdd} 17.4n {vdd} {17.4n+edge} 0)
vtm s_tm 0 pwl(0 0 {tm_on} 0 {tm_on+edge} {vdd})
vtrim0 s_trim0 0 pwl(0 0 8.5n 0 {8.5n+edge} {vdd} {code2} {vdd} {code2+edge} 0
+ {code2+window} 0 {code2+window+edge} {vdd} {code2+2*window} {vdd} {code2+2*window+edge} 0)
vtrim1 s_trim1 0 pwl(0 0 13.5n 0 {13.5n+edge} {vdd} {code2+window} {vdd} {code2+window+edge} 0)
vlow s_low 0 0

* drivers, two kit inverters each; BUSY's second stage is sized like the access latch's output
xpd0 pd_b s_pd vdd 0 sg13g2_inv_1
xpd1 pd pd_b vdd 0 sg13g2_inv_2
xtm0 tm_b s_tm vdd 0 sg13g2_inv_1
xtm1 tm tm_b vdd 0 sg13g2_inv_2
xbusy0 busy_b s_busy vddp 0 sg13g2_inv_1
xbusy1 busy busy_b vddp 0 sg13g2_inv_2
xtrim00 trim0_b s_trim0 vdd 0 sg13g2_inv_1
xtrim01 trim0 trim0_b vdd 0 sg13g2_inv_2
xtrim10 trim1_b s_trim1 vdd 0 sg13g2_inv_1
xtrim11 trim1 trim1_b vdd 0 sg13g2_inv_2
xlow0 low_b s_low vddp 0 sg13g2_inv_1
xlow1 low low_b vddp 0 sg13g2_inv_1

* always-on control: wake reset, test mode, and the sense amplifiers' clear
xaon pd tm busy req low trip vddp sleep rst rst_n clamp tmode qen clear vdd 0 aon_ctl
ctmode tmode 0 13f

* control's gates on BUSY, TRIP, RWL and TMODE, as in control.sp; reads only
xedge low rst tmode rwl rblok busy clki req vddp 0 ctl_edge
xwlen busy done wlen vddp 0 ctl_wlen
cwlen wlen 0 12f
xwdly trip low tmode done wstop vddp 0 ctl_wdly
xtmn tmode_n tmode vddp 0 sg13g2_inv_1
xpre pre_raw_n rwl tmode_n busy vddp 0 sg13g2_a21oi_1
xprebuf pre_n pre_raw_n vddp 0 sg13g2_inv_4
cpren pre_n 0 13f
xrd rd low vddp 0 sg13g2_inv_1
xstopen stop_en rd tmode_n vddp 0 sg13g2_and2_1

* the decoder's replica row, as in decoder.sp, and the stop line down the decoder
xreplow vddp vddp rwlen rpl vddp 0 pdec3
crpl rpl 0 8.3f
xreprow rpl vddp clamp stop_n rwl vddp 0 rowdrv
crwl rwl 0 14f
cstop stop_n 0 22f

* replica column, SE generator, wordline stop and the divider on RWLEN
xrep rbl rwl rpre_n trim0 trim1 vddp vdda 0 replica_col
xse rbl wlen pre_n tmode rd rwl trip se rwlen rpre_n rblok vddp 0 se_gen
xstop rbl stop_en wstop stop_n vddp 0 wl_stop
xdivrst divrst tmode vddp 0 sg13g2_inv_1
xdiv rwlen divrst div vddp 0 div4

* the 16 sense amplifiers on se, their bitlines as at the end of a read
cse se 0 13f
xsa0 0 vddp se clear bit0 vddp 0 sense_amp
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

.option method=gear reltol=2e-3 klu
.tran 50p {code2+3*window} uic
.save v(tm) v(busy) v(rwl) v(trip) v(se) v(rbl) v(rst) v(trim0) v(trim1)

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt tm busy rwl trip se rbl rst trim0 trim1
.endc
.end
