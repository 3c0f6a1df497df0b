* sense amplifier offset with mismatch
.lib cornerMOSlv.lib mos_tt_mismatch
.include sg13g2_stdcell.spice
.include ../../build/netlist/leaves.spice
.param vdd=1.2
* reltol is tightened because one fs sample stopped on 'timestep too small' at se_b without it
.option num_threads=1 seed=7 method=gear reltol=1e-4

vdd vdd 0 {vdd}

* bitlines as sources: BLB sits 0.1 V under the supply, BL ramps across it by 2 mV a decision
.param common={vdd-0.1} span=0.15 step=2m period=1.5n
.param ramp_start=10n ramp_end={ramp_start+2*span/step*period} se_delay=10.5n
.csparam period_s={period} step_v={step} first_edge={se_delay+40p}
vblb blb 0 {common}
vbl bl 0 pwl(0 {common-span} ramp_start {common-span} ramp_end {common+span})

* se clock, reset once at the start
vse se_in 0 pulse(0 {vdd} se_delay 80p 80p 520p period)
vrst rst_in 0 pwl(0 {vdd} 8n {vdd} 8.08n 0)
xse0 se_b se_in vdd 0 sg13g2_inv_2
xse1 se se_b vdd 0 sg13g2_inv_8
xrst0 rst_b rst_in vdd 0 sg13g2_inv_1
xrst1 rst rst_b vdd 0 sg13g2_inv_2

* se wire across 16 columns plus the tail gates of the other 15 amplifiers
cse se 0 28f

* one amplifier a run, so each mismatch sample is one draw; loaded by its output gate
xsa bl blb se rst bit vdd 0 sense_amp
xq bit vdd 0 0 q vdd 0 qout
cq q 0 25f

.tran 50p {ramp_end+2n}

.control
save vdd bl blb bit
run
let vhalf = v(vdd)[0]/2

* the offset is taken at the se edge that flipped the latch, less half a step
* a flip at the first decision means the offset lies beyond the ramp, and voids the figure
meas tran flip when v(bit)=$&vhalf rise=1
let edges = floor((flip - first_edge)/period_s)
if edges ge 1
  let decision = first_edge + edges*period_s
  meas tran bl_decision find v(bl) at=$&decision
  meas tran blb_decision find v(blb) at=$&decision
  let offset_mv = (bl_decision - blb_decision - step_v/2)*1e3
  echo "offset_mv = $&offset_mv"
end
.endc
.end
