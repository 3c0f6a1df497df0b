sense amplifier decision time from se to the latch output, 50 mV split
.param vdd=1.2
.param e=0.08n

vdd vdd 0 {vdd}
* the amplifier on its own supply, for its read energy
vddp vddp 0 {vdd}

* blb 50 mV below the precharged bl, then the split swaps in every se low time
vbl bl 0 pwl(0 {vdd} 3.5n {vdd} {3.5n+e} {vdd-0.05} 5.5n {vdd-0.05} {5.5n+e} {vdd})
vblb blb 0 pwl(0 {vdd-0.05} 3.5n {vdd-0.05} {3.5n+e} {vdd} 5.5n {vdd} {5.5n+e} {vdd-0.05})

* reset released at 1 ns, se high from 2, 4 and 6 ns for 1 ns each
vrst rst_in 0 pwl(0 0 1n 0 {1n+e} {vdd})
xdrst rst rst_in vdd 0 sg13g2_inv_1
vse se_in 0 pwl(0 {vdd} 2n {vdd} {2n+e} 0 3n 0 {3n+e} {vdd} 4n {vdd} {4n+e} 0 5n 0 {5n+e} {vdd}
+ 6n {vdd} {6n+e} 0 7n 0 {7n+e} {vdd})
xdse se se_in vdd 0 sg13g2_inv_4
cse se 0 13f

xsa bl blb se rst bit vddp 0 sense_amp

* the qout input gate, qen high, as in cells/qout.sch; its output inverter stands as 5 fF
vqen qen_in 0 0
xdqen qen qen_in vdd 0 sg13g2_inv_1
xqn0 q_n bit stack 0 sg13_lv_nmos w=0.8u l=0.13u
xqn1 stack qen 0 0 sg13_lv_nmos w=0.8u l=0.13u
xqp0 q_n qen vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xqp1 q_n bit vdd vdd sg13_lv_pmos w=0.8u l=0.13u
cqn q_n 0 5f

.tran 10p 8n

.control
save vdd se bit i(vddp)
run
let half = v(vdd)[0] / 2
meas tran se_at when v(se)=$&half rise=1
meas tran bit_at when v(bit)=$&half rise=1
let decision_ns = (bit_at - se_at) * 1e9
echo "decision_ns = $&decision_ns"

* energy from 3.9 to 7.9 ns: a decision to zero and one to one, each with its precharge
meas tran charge integ i(vddp) from=3.9n to=7.9n
let energy_fj = -charge * v(vdd)[0] / 2 * 1e15
echo "energy_fj = $&energy_fj"
.endc
.end
