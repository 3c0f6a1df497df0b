* bitcell leakage, one cell, wordline clamped, bitlines held high or low
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vbias hold 0 pwl(0 0 1n 0)

* cell storing 0 on Q, bitlines held by precharge-sized devices
x1 bl1 blb1 wl1 vdda1 0 0 bitcell
vm1 vdda vdda1 0
xclamp1 wl1 vdd 0 0 sg13_lv_nmos w=0.3u l=0.13u
xpb1 bl1 hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpbb1 blb1 hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* same cell with bitlines pulled to ground, the worst case for the 1 side
x2 bl2 blb2 wl2 vdda2 0 0 bitcell
vm2 vdda vdda2 0
xclamp2 wl2 vdd 0 0 sg13_lv_nmos w=0.3u l=0.13u
xnb2 bl2 vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u
xnbb2 blb2 vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u

.ic v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)=0 v(x2.qb)={vdd}
.tran 0.5n 200n
.control
run
meas tran ihigh avg i(vm1) from=150n to=200n
meas tran ilow avg i(vm2) from=150n to=200n
let cell_high_na = ihigh*1e9
let cell_low_na = ilow*1e9
let array_high_na = 256*ihigh*1e9
let array_low_na = 256*ilow*1e9
echo "cell_high_na = $&cell_high_na"
echo "cell_low_na = $&cell_low_na"
echo "array_high_na = $&array_high_na"
echo "array_low_na = $&array_low_na"
.endc
.end
