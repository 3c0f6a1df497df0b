* sense amplifier offset with mismatch
.lib cornerMOSlv.lib mos_tt_mismatch
.include sg13g2_stdcell.spice
.include ../../build/netlist/leaves.spice
.param vdd=1.2
.temp 25
.option num_threads=1 seed=7

vdd vdd 0 {vdd}

* bitlines as sources: BLB sits 0.1 V under the supply, BL ramps across it by 1 mV a decision
.param common={vdd-0.1}
vblb blb 0 {common}
vbl bl 0 pwl(0 {common-0.045} 10n {common-0.045} 145n {common+0.045})

* se clock with a 1.5 ns period, reset once at the start
vse se_in 0 pulse(0 {vdd} 10.5n 80p 80p 520p 1.5n)
vrst rst_in 0 pwl(0 {vdd} 8n {vdd} 8.08n 0)
xse0 se_b se_in vdd 0 sg13g2_inv_2
xse1 se se_b vdd 0 sg13g2_inv_8
xrst0 rst_b rst_in vdd 0 sg13g2_inv_1
xrst1 rst rst_b vdd 0 sg13g2_inv_2

* 32 amplifiers, each with its own mismatch draw, each loaded by its output gate
xsa0 bl blb se rst bit0 vdd 0 sense_amp
xq0 bit0 vdd q0 vdd 0 qout
cq0 q0 0 25f
xsa1 bl blb se rst bit1 vdd 0 sense_amp
xq1 bit1 vdd q1 vdd 0 qout
cq1 q1 0 25f
xsa2 bl blb se rst bit2 vdd 0 sense_amp
xq2 bit2 vdd q2 vdd 0 qout
cq2 q2 0 25f
xsa3 bl blb se rst bit3 vdd 0 sense_amp
xq3 bit3 vdd q3 vdd 0 qout
cq3 q3 0 25f
xsa4 bl blb se rst bit4 vdd 0 sense_amp
xq4 bit4 vdd q4 vdd 0 qout
cq4 q4 0 25f
xsa5 bl blb se rst bit5 vdd 0 sense_amp
xq5 bit5 vdd q5 vdd 0 qout
cq5 q5 0 25f
xsa6 bl blb se rst bit6 vdd 0 sense_amp
xq6 bit6 vdd q6 vdd 0 qout
cq6 q6 0 25f
xsa7 bl blb se rst bit7 vdd 0 sense_amp
xq7 bit7 vdd q7 vdd 0 qout
cq7 q7 0 25f
xsa8 bl blb se rst bit8 vdd 0 sense_amp
xq8 bit8 vdd q8 vdd 0 qout
cq8 q8 0 25f
xsa9 bl blb se rst bit9 vdd 0 sense_amp
xq9 bit9 vdd q9 vdd 0 qout
cq9 q9 0 25f
xsa10 bl blb se rst bit10 vdd 0 sense_amp
xq10 bit10 vdd q10 vdd 0 qout
cq10 q10 0 25f
xsa11 bl blb se rst bit11 vdd 0 sense_amp
xq11 bit11 vdd q11 vdd 0 qout
cq11 q11 0 25f
xsa12 bl blb se rst bit12 vdd 0 sense_amp
xq12 bit12 vdd q12 vdd 0 qout
cq12 q12 0 25f
xsa13 bl blb se rst bit13 vdd 0 sense_amp
xq13 bit13 vdd q13 vdd 0 qout
cq13 q13 0 25f
xsa14 bl blb se rst bit14 vdd 0 sense_amp
xq14 bit14 vdd q14 vdd 0 qout
cq14 q14 0 25f
xsa15 bl blb se rst bit15 vdd 0 sense_amp
xq15 bit15 vdd q15 vdd 0 qout
cq15 q15 0 25f
xsa16 bl blb se rst bit16 vdd 0 sense_amp
xq16 bit16 vdd q16 vdd 0 qout
cq16 q16 0 25f
xsa17 bl blb se rst bit17 vdd 0 sense_amp
xq17 bit17 vdd q17 vdd 0 qout
cq17 q17 0 25f
xsa18 bl blb se rst bit18 vdd 0 sense_amp
xq18 bit18 vdd q18 vdd 0 qout
cq18 q18 0 25f
xsa19 bl blb se rst bit19 vdd 0 sense_amp
xq19 bit19 vdd q19 vdd 0 qout
cq19 q19 0 25f
xsa20 bl blb se rst bit20 vdd 0 sense_amp
xq20 bit20 vdd q20 vdd 0 qout
cq20 q20 0 25f
xsa21 bl blb se rst bit21 vdd 0 sense_amp
xq21 bit21 vdd q21 vdd 0 qout
cq21 q21 0 25f
xsa22 bl blb se rst bit22 vdd 0 sense_amp
xq22 bit22 vdd q22 vdd 0 qout
cq22 q22 0 25f
xsa23 bl blb se rst bit23 vdd 0 sense_amp
xq23 bit23 vdd q23 vdd 0 qout
cq23 q23 0 25f
xsa24 bl blb se rst bit24 vdd 0 sense_amp
xq24 bit24 vdd q24 vdd 0 qout
cq24 q24 0 25f
xsa25 bl blb se rst bit25 vdd 0 sense_amp
xq25 bit25 vdd q25 vdd 0 qout
cq25 q25 0 25f
xsa26 bl blb se rst bit26 vdd 0 sense_amp
xq26 bit26 vdd q26 vdd 0 qout
cq26 q26 0 25f
xsa27 bl blb se rst bit27 vdd 0 sense_amp
xq27 bit27 vdd q27 vdd 0 qout
cq27 q27 0 25f
xsa28 bl blb se rst bit28 vdd 0 sense_amp
xq28 bit28 vdd q28 vdd 0 qout
cq28 q28 0 25f
xsa29 bl blb se rst bit29 vdd 0 sense_amp
xq29 bit29 vdd q29 vdd 0 qout
cq29 q29 0 25f
xsa30 bl blb se rst bit30 vdd 0 sense_amp
xq30 bit30 vdd q30 vdd 0 qout
cq30 q30 0 25f
xsa31 bl blb se rst bit31 vdd 0 sense_amp
xq31 bit31 vdd q31 vdd 0 qout
cq31 q31 0 25f

.tran 50p 147n

.control
run
meas tran vsup find v(vdd) at=1n
let vhalf = vsup/2
let offset = vector(32)*0
let k = 0
let missing = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let flip = 0
  meas tran flip when v(bit$n)=$&vhalf rise=1
  if flip eq 0
    let missing = missing+1
  else
    meas tran bl_flip find v(bl) at=$&flip
    meas tran blb_flip find v(blb) at=$&flip
    let offset[k] = (bl_flip-blb_flip)*1e3
  end
  let k = k+1
end
print offset
echo "offset_missing = $&missing"

* an amplifier that never flipped voids the figures
if missing eq 0
  let offset_mean_mv = mean(offset)
  let offset_sigma_mv = sqrt(mean((offset-offset_mean_mv)^2))
  let offset_3sigma_mv = abs(offset_mean_mv) + 3*offset_sigma_mv
  let offset_max_mv = vecmax(abs(offset))
  echo "offset_mean_mv = $&offset_mean_mv"
  echo "offset_sigma_mv = $&offset_sigma_mv"
  echo "offset_3sigma_mv = $&offset_3sigma_mv"
  echo "offset_max_mv = $&offset_max_mv"
end
.endc
.end
