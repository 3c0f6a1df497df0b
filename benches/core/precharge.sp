bitline precharge restore time after a write of zero
.param vdd=1.2
.param e=0.08n

vdd vdd 0 {vdd}

* write driver stand-in pulls bl low until 1.5 ns
vwr wr_in 0 pwl(0 0 1.5n 0 {1.5n+e} {vdd})
xdwr wr wr_in vdd 0 sg13g2_inv_1
xwr bl wr 0 0 sg13_lv_nmos w=1u l=0.13u

* precharge from 2 ns, spine driver shared by 16 columns
vpre pre_in 0 pwl(0 0 2n 0 {2n+e} {vdd})
xdpre pre_n pre_in vdd 0 sg13g2_inv_4
cpre pre_n 0 13f

xpre bl blb pre_n vdd precharge

* 16 bit cells, sense amplifier and write driver on each bitline
cbl bl 0 20f
cblb blb 0 20f

.tran 10p 5n

.control
save vdd pre_n bl
run
let half = v(vdd)[0] / 2
let restored = 0.9 * v(vdd)[0]
meas tran pre_at when v(pre_n)=$&half fall=1
meas tran bl_at when v(bl)=$&restored rise=1
let restore_ns = (bl_at - pre_at) * 1e9
echo "restore_ns = $&restore_ns"
.endc
.end
