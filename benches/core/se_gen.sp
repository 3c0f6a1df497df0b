sense-enable delay from the RBL trip to se at the 16 sense amplifiers
.param vdd=1.2
.param e=0.08n

vdd vdd 0 {vdd}

* read sequence: precharge off, rd, wlen and the replica wordline up
vpre pre_in 0 pwl(0 {vdd} 0.8n {vdd} {0.8n+e} 0)
xdpre pre_n pre_in vdd 0 sg13g2_inv_1
vrd rd_in 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+e} 0)
xdrd rd rd_in vdd 0 sg13g2_inv_1
vwlen wlen_in 0 pwl(0 {vdd} 1n {vdd} {1n+e} 0)
xdwlen wlen wlen_in vdd 0 sg13g2_inv_1
vrwl rwl_in 0 pwl(0 {vdd} 1.5n {vdd} {1.5n+e} 0)
xdrwl rwl rwl_in vdd 0 sg13g2_inv_1
vtm tm_in 0 {vdd}
xdtm tmode tm_in vdd 0 sg13g2_inv_1

* RBL falls from 2 ns through the replica column's load
vrbl rbl_in 0 pwl(0 0 2n 0 {2n+e} {vdd})
xdrbl rbl rbl_in vdd 0 sg13g2_inv_1
crbl rbl 0 40f

xse rbl wlen pre_n tmode rd rwl trip se rwlen rpre_n rblok vdd 0 se_gen

* 16 sense amplifiers and the se wire across the columns
vsarst sarst_in 0 {vdd}
xdsarst sarst sarst_in vdd 0 sg13g2_inv_1
xsa0 vdd vdd se sarst bit0 vdd 0 sense_amp
xsa1 vdd vdd se sarst bit1 vdd 0 sense_amp
xsa2 vdd vdd se sarst bit2 vdd 0 sense_amp
xsa3 vdd vdd se sarst bit3 vdd 0 sense_amp
xsa4 vdd vdd se sarst bit4 vdd 0 sense_amp
xsa5 vdd vdd se sarst bit5 vdd 0 sense_amp
xsa6 vdd vdd se sarst bit6 vdd 0 sense_amp
xsa7 vdd vdd se sarst bit7 vdd 0 sense_amp
xsa8 vdd vdd se sarst bit8 vdd 0 sense_amp
xsa9 vdd vdd se sarst bit9 vdd 0 sense_amp
xsa10 vdd vdd se sarst bit10 vdd 0 sense_amp
xsa11 vdd vdd se sarst bit11 vdd 0 sense_amp
xsa12 vdd vdd se sarst bit12 vdd 0 sense_amp
xsa13 vdd vdd se sarst bit13 vdd 0 sense_amp
xsa14 vdd vdd se sarst bit14 vdd 0 sense_amp
xsa15 vdd vdd se sarst bit15 vdd 0 sense_amp
cse se 0 13f

.tran 10p 4n

.control
save vdd rbl se
run
let half = v(vdd)[0] / 2
meas tran rbl_at when v(rbl)=$&half fall=1
meas tran se_at when v(se)=$&half rise=1
let se_delay_ns = (se_at - rbl_at) * 1e9
echo "se_delay_ns = $&se_delay_ns"
.endc
.end
