* always-on block testbench
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../build/netlist/leaves.spice
.param vdd=1.2
.csparam supply={vdd}

* vdd ramps up with pd held high
vvdd vdd 0 pwl(0 0 10n {vdd})

* pins from the pads, in the vdd domain
.param e=0.08n
vpd pd_in 0 pwl(0 0 40n 0 {40n+e} {vdd} 72n {vdd} {72n+e} 0 130n 0 {130n+e} {vdd} 180n {vdd} {180n+e} 0)
vtm tm_in 0 pwl(0 {vdd} 160n {vdd} {160n+e} 0 170n 0 {170n+e} {vdd})
xdrvpd pd pd_in vdd 0 sg13g2_inv_1
xdrvtm tm tm_in vdd 0 sg13g2_inv_1

* busy, req and trip come from the periphery and read 0 while vddp is down
vbusy busy_in 0 pwl(0 {vdd} 70n {vdd} {70n+e} 0 80n 0 {80n+e} {vdd})
vreq req_in 0 {vdd}
vtrip trip_in 0 pwl(0 {vdd} 125n {vdd} {125n+e} 0 145n 0 {145n+e} {vdd})
xdrvbusy busy busy_in vddp 0 sg13g2_inv_1
xdrvreq req req_in vddp 0 sg13g2_inv_1
xdrvtrip trip trip_in vddp 0 sg13g2_inv_1

xheader sleep vddp vdd 0 aon_header
xctl pd tm busy req 0 trip vddp sleep rst rst_n clamp tmode qen clear vdd 0 aon_ctl

* output loads
crst rst 0 100f
crstn rst_n 0 100f
cclamp clamp 0 60f
cqen qen 0 40f
ctmode tmode 0 10f

* periphery stand-in: 1.5 pF on vddp and a driver chain that switches 1 pF at 60 and 62 ns
cvddp vddp 0 1.5p
vread read_in 0 pwl(0 0 60n 0 {60n+e} {vdd} 62n {vdd} {62n+e} 0)
xchain1 chain1 read_in vddp 0 sg13g2_inv_1
xchain2 chain2 chain1 vddp 0 sg13g2_inv_4
xchain3 chain3 chain2 vddp 0 sg13g2_inv_16
xchain4 chain4 chain2 vddp 0 sg13g2_inv_16
cchain3 chain3 0 0.5p
cchain4 chain4 0 0.5p

.tran 20p 240n
.control
option num_threads=1
run
let half = supply/2
let vddp_good = 0.95*supply

* state after the vdd ramp
meas tran sleep_ramp find v(sleep) at=30n
meas tran rst_ramp find v(rst) at=30n
meas tran clamp_ramp find v(clamp) at=30n
meas tran vddp_ramp max v(vddp) from=0 to=39n
meas tran qen_ramp max v(qen) from=0 to=39n
let sleep_after_ramp = sleep_ramp/supply
let rst_after_ramp = rst_ramp/supply
let clamp_after_ramp = clamp_ramp/supply
let vddp_ramp_mv = vddp_ramp*1e3
let qen_asleep_mv = qen_ramp*1e3

* wake from pd falling
meas tran wake trig v(pd) val=$&half fall=1 targ v(rst) val=$&half fall=1
meas tran rise95 trig v(pd) val=$&half fall=1 targ v(vddp) val=$&vddp_good rise=1
meas tran rstn_wake trig v(pd) val=$&half fall=1 targ v(rst_n) val=$&half rise=1
meas tran qen_wake trig v(pd) val=$&half fall=1 targ v(qen) val=$&half rise=1
let wake_ns = wake*1e9
let vddp_95_ns = rise95*1e9
let rst_n_ns = rstn_wake*1e9
let qen_ns = qen_wake*1e9
meas tran inrush_min min i(vvdd) from=40n to=50n
let inrush_ma = -inrush_min*1e3

* read droop
meas tran vddp_idle find v(vddp) at=59.5n
meas tran vddp_min min v(vddp) from=59.5n to=65n
meas tran read_peak min i(vvdd) from=59.5n to=65n
let droop_mv = (vddp_idle - vddp_min)*1e3
let droop_pct = 100*(vddp_idle - vddp_min)/supply
let read_peak_ma = -read_peak*1e3

* pd while busy
meas tran sleep_busy max v(sleep) from=72.5n to=79.9n
meas tran sleep_late trig v(busy) val=$&half fall=1 td=75n targ v(sleep) val=$&half rise=1 td=75n
meas tran collapse_busy trig v(busy) val=$&half fall=1 targ v(vddp) val=0.1 fall=1 td=80n
let sleep_held_mv = sleep_busy*1e3
let sleep_after_busy_ps = sleep_late*1e12
let collapse_after_busy_ns = collapse_busy*1e9

* second wake, trip held high until 145 ns
meas tran rst_trip trig v(trip) val=$&half fall=1 td=140n targ v(rst) val=$&half fall=1 td=130n
meas tran rst_before_trip min v(rst) from=131n to=145n
let rst_after_trip_ps = rst_trip*1e12
let rst_before_trip_v = rst_before_trip

* test mode
meas tran tmode_on trig v(tm) val=$&half rise=1 targ v(tmode) val=$&half rise=1
meas tran qen_off trig v(tm) val=$&half rise=1 targ v(qen) val=$&half fall=1 td=150n
meas tran tmode_off trig v(tm) val=$&half fall=1 targ v(tmode) val=$&half fall=1
let tmode_on_ps = tmode_on*1e12
let tmode_off_ps = tmode_off*1e12
let qen_off_ps = qen_off*1e12

* sleep from idle
meas tran collapse trig v(pd) val=$&half rise=3 targ v(vddp) val=0.1 fall=1 td=180n
meas tran standby avg i(vvdd) from=230n to=240n
let vddp_collapse_ns = collapse*1e9
let standby_na = -standby*1e9

echo "sleep_after_ramp = $&sleep_after_ramp"
echo "rst_after_ramp = $&rst_after_ramp"
echo "clamp_after_ramp = $&clamp_after_ramp"
echo "vddp_during_ramp_mv = $&vddp_ramp_mv"
echo "qen_asleep_mv = $&qen_asleep_mv"
echo "wake_ns = $&wake_ns"
echo "vddp_95_ns = $&vddp_95_ns"
echo "rst_n_rise_ns = $&rst_n_ns"
echo "qen_rise_ns = $&qen_ns"
echo "inrush_ma = $&inrush_ma"
echo "read_peak_ma = $&read_peak_ma"
echo "droop_mv = $&droop_mv"
echo "droop_pct = $&droop_pct"
echo "sleep_held_mv = $&sleep_held_mv"
echo "sleep_after_busy_ps = $&sleep_after_busy_ps"
echo "collapse_after_busy_ns = $&collapse_after_busy_ns"
echo "rst_min_before_trip_v = $&rst_before_trip_v"
echo "rst_after_trip_ps = $&rst_after_trip_ps"
echo "tmode_on_ps = $&tmode_on_ps"
echo "qen_off_ps = $&qen_off_ps"
echo "tmode_off_ps = $&tmode_off_ps"
echo "vddp_collapse_ns = $&vddp_collapse_ns"
echo "standby_na = $&standby_na"
.endc
.end
