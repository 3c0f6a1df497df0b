replica column RBL fall from the replica wordline at trim code 2
.param vdd=1.2
.param e=0.08n

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* RBL precharge off at 1 ns, replica wordline up at 1.5 ns
vrpre rpre_in 0 pwl(0 {vdd} 1n {vdd} {1n+e} 0)
xdrpre rpre_n rpre_in vdd 0 sg13g2_inv_1
vrwl rwl_in 0 pwl(0 {vdd} 1.5n {vdd} {1.5n+e} 0)
xdrwl rwl rwl_in vdd 0 sg13g2_inv_4
crwl rwl 0 14f

* code 2: t1 high, t0 low
vt0 t0_in 0 {vdd}
xdt0 t0 t0_in vdd 0 sg13g2_inv_1
vt1 t1_in 0 0
xdt1 t1 t1_in vdd 0 sg13g2_inv_1

xcol rbl rwl rpre_n t0 t1 vdd vdda 0 replica_col

* gate load of the se_gen RBL inputs
crbl rbl 0 10f

.tran 10p 4n

.control
save vdd rwl rbl
run
let half = v(vdd)[0] / 2
meas tran rwl_at when v(rwl)=$&half rise=1
meas tran rbl_at when v(rbl)=$&half fall=1
let rbl_fall_ns = (rbl_at - rwl_at) * 1e9
echo "rbl_fall_ns = $&rbl_fall_ns"
.endc
.end
