replica loop: trip delay, test-mode period and start-up at every trim code
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../build/netlist/leaves.spice
.include ../../spice/replica.sp
.param vdd=1.2
.param code=2
.option num_threads=1

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* drivers, each pwl is the complement of its pin
vwlen wlen_in 0 pwl(0 {vdd} 1.2n {vdd} 1.27n 0 2.6n 0 2.67n {vdd})
xdwlen wlen wlen_in vdd 0 sg13g2_inv_1
vpre pre_in 0 pwl(0 {vdd} 1n {vdd} 1.07n 0 3n 0 3.07n {vdd})
xdpre pre_n pre_in vdd 0 sg13g2_inv_1
vrd rd_in 0 pwl(0 {vdd} 0.5n {vdd} 0.57n 0 3.5n 0 3.57n {vdd})
xdrd rd rd_in vdd 0 sg13g2_inv_1
vtm tm_in 0 pwl(0 {vdd} 5n {vdd} 5.07n 0)
xdtm tmode tm_in vdd 0 sg13g2_inv_1
vt0 t0_in 0 {(code == 1 || code == 3) ? 0 : vdd}
xdt0 t0 t0_in vdd 0 sg13g2_inv_1
vt1 t1_in 0 {code >= 2 ? 0 : vdd}
xdt1 t1 t1_in vdd 0 sg13g2_inv_1
vsarst sarst_in 0 {vdd}
xdsarst sarst sarst_in vdd 0 sg13g2_inv_1

* replica row stand-in
xrow1 rrow1 rwlen vdd vdd vdd 0 sg13g2_nand3_1
xrow2 rrow2 rrow1 vdd 0 sg13g2_inv_1
xrow3 rrow3 rrow2 vdd vdd 0 sg13g2_nand2_1
xrow4 rwl rrow3 vdd 0 sg13g2_inv_4
crwl rwl 0 14f

* block under test
xcol rbl rwl rpre_n t0 t1 vdd vdda 0 replica_col
xse rbl wlen pre_n tmode rd rwl trip se rwlen rpre_n rblok vdd 0 se_gen
xdiv rwlen divrst div vdd 0 div4
xdivrst divrst tmode vdd 0 sg13g2_inv_1
xcount count_in div vdd 0 sg13g2_inv_1

* data column read on its own row from wlen, about 20 fF a bitline with the sense amplifier input
xdrow1 drow1 wlen vdd vdd vdd 0 sg13g2_nand3_1
xdrow2 drow2 drow1 vdd 0 sg13g2_inv_1
xdrow3 drow3 drow2 vdd vdd 0 sg13g2_nand2_1
xdrow4 dwl drow3 vdd 0 sg13g2_inv_4
cdwl dwl 0 14f
xdata bl blb dwl vdda 0 0 bitcell
xprebl bl pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xpreblb blb pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u
cbl bl 0 14f
cblb blb 0 14f
.ic v(xdata.Q)=0 v(xdata.QB)={vdd}

* sense amplifiers on se, one on the data column, the rest on a fixed split
vsaref saref 0 {vdd-0.2}
xsa0 bl blb se sarst bit0 vdd 0 sense_amp
xsa1 vdd saref se sarst bit1 vdd 0 sense_amp
xsa2 vdd saref se sarst bit2 vdd 0 sense_amp
xsa3 vdd saref se sarst bit3 vdd 0 sense_amp
xsa4 vdd saref se sarst bit4 vdd 0 sense_amp
xsa5 vdd saref se sarst bit5 vdd 0 sense_amp
xsa6 vdd saref se sarst bit6 vdd 0 sense_amp
xsa7 vdd saref se sarst bit7 vdd 0 sense_amp
xsa8 vdd saref se sarst bit8 vdd 0 sense_amp
xsa9 vdd saref se sarst bit9 vdd 0 sense_amp
xsa10 vdd saref se sarst bit10 vdd 0 sense_amp
xsa11 vdd saref se sarst bit11 vdd 0 sense_amp
xsa12 vdd saref se sarst bit12 vdd 0 sense_amp
xsa13 vdd saref se sarst bit13 vdd 0 sense_amp
xsa14 vdd saref se sarst bit14 vdd 0 sense_amp
xsa15 vdd saref se sarst bit15 vdd 0 sense_amp
* se wire across 16 columns
cse se 0 13f

.tran 20p 40n

.control
save rwl dwl rbl trip se rwlen rpre_n rblok tmode div bl blb bit0
let slowest = 0
let found = 0
foreach code 0 1 2 3
  alterparam code = $code
  reset
  run
  let half = v(vdd)[0] / 2
  meas tran trip_at when v(trip)=$&half rise=1 to=4n
  meas tran trip_rwl when v(rwl)=$&half rise=1 to=4n
  let trip_ns = (trip_at - trip_rwl) * 1e9
  meas tran se_at when v(se)=$&half rise=1 to=4n
  meas tran bl_at find v(bl) at=se_at
  meas tran blb_at find v(blb) at=se_at
  let split_mv = (blb_at - bl_at) * 1e3
  meas tran loop_a when v(trip)=$&half rise=3 td=5n
  meas tran loop_b when v(trip)=$&half rise=11 td=5n
  let period_ns = (loop_b - loop_a) / 8 * 1e9
  meas tran entry when v(tmode)=$&half rise=1
  meas tran first_period when v(div)=$&half rise=2 td=5n
  let start_ns = (first_period - entry) * 1e9
  echo "trip_ns_code$code = $&trip_ns"
  echo "split_mv_code$code = $&split_mv"
  echo "period_ns_code$code = $&period_ns"
  echo "start_ns_code$code = $&start_ns"
  let const.slowest = (const.slowest + start_ns + abs(const.slowest - start_ns)) / 2
  let const.found = const.found + 1
end
if const.found = 4
  echo "start_ns = $&const.slowest"
end
.endc
.end
