* decoder block testbench
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../build/netlist/leaves.spice
.include ../../spice/decoder.sp
.param vdd=1.2
.csparam supply={vdd}

* 16 data cells and one replica cell, two pass gates each, plus the wordline wire
.subckt wlload WL VSS
cwire WL VSS 14f
* pass gates with both ends grounded, which gives the heaviest gate load
xpg0 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg1 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg2 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg3 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg4 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg5 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg6 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg7 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg8 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg9 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg10 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg11 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg12 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg13 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg14 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg15 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg16 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg17 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg18 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg19 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg20 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg21 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg22 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg23 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg24 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg25 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg26 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg27 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg28 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg29 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg30 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg31 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg32 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg33 WL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

vvddp vddp 0 {vdd}
vvdd vdd 0 {vdd}

* address sequence 0 5 10 15 6 9, one access every 2 ns
* sources feed inverters, so each source is the complement of its address bit
.param t1=0.1n t2=2.1n t3=4.1n t4=6.1n t5=8.1n t6=10.1n e=0.08n
vin0 in0 0 pwl(0 {vdd} t2 {vdd} {t2+e} 0 t3 0 {t3+e} {vdd} t4 {vdd} {t4+e} 0 t5 0 {t5+e} {vdd} t6 {vdd} {t6+e} 0)
vin1 in1 0 pwl(0 {vdd} t3 {vdd} {t3+e} 0 t5 0 {t5+e} 0 t6 0 {t6+e} {vdd})
vin2 in2 0 pwl(0 {vdd} t2 {vdd} {t2+e} 0 t3 0 {t3+e} {vdd} t4 {vdd} {t4+e} 0 t6 0 {t6+e} {vdd})
vin3 in3 0 pwl(0 {vdd} t3 {vdd} {t3+e} 0 t5 0 {t5+e} {vdd} t6 {vdd} {t6+e} 0)
xdrv0 a0 in0 vddp 0 sg13g2_inv_1
xdrv1 a1 in1 vddp 0 sg13g2_inv_1
xdrv2 a2 in2 vddp 0 sg13g2_inv_1
xdrv3 a3 in3 vddp 0 sg13g2_inv_1

* wlen and rwlen pulse 0.7 ns after each address change
vwlen wlen_n 0 pulse({vdd} 0 0.8n e e 0.6n 2n)
vrwlen rwlen_n 0 pulse({vdd} 0 0.8n e e 0.6n 2n)
xdrvwlen wlen wlen_n vddp 0 sg13g2_inv_2
xdrvrwlen rwlen rwlen_n vddp 0 sg13g2_inv_2

* clamp off, driven from vdd
vclamp clamp_n 0 {vdd}
xdrvclamp clamp clamp_n vdd 0 sg13g2_inv_1

xdut a0 a1 a2 a3 wlen rwlen vddp clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddp 0 decoder
xload0 wl0 0 wlload
xload1 wl1 0 wlload
xload2 wl2 0 wlload
xload3 wl3 0 wlload
xload4 wl4 0 wlload
xload5 wl5 0 wlload
xload6 wl6 0 wlload
xload7 wl7 0 wlload
xload8 wl8 0 wlload
xload9 wl9 0 wlload
xload10 wl10 0 wlload
xload11 wl11 0 wlload
xload12 wl12 0 wlload
xload13 wl13 0 wlload
xload14 wl14 0 wlload
xload15 wl15 0 wlload
xloadr rwl 0 wlload

.tran 20p 12n
.control
option num_threads=1
run
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let errors = 0
let worst_rise = 0
let worst_fall = 0
let worst_other = 0
let cycle = 0
foreach a 0 5 10 15 6 9
  let t0 = cycle*2n
  let t1 = t0 + 2n
  meas tran rise_delay trig v(wlen) val=$&half rise=1 td=$&t0 targ v(wl$a) val=$&half rise=1 td=$&t0
  meas tran fall_delay trig v(wlen) val=$&half fall=1 td=$&t0 targ v(wl$a) val=$&half fall=1 td=$&t0
  meas tran rise_time trig v(wl$a) val=$&low rise=1 td=$&t0 targ v(wl$a) val=$&high rise=1 td=$&t0
  meas tran fall_time trig v(wl$a) val=$&high fall=1 td=$&t0 targ v(wl$a) val=$&low fall=1 td=$&t0
  let rise_ps = rise_delay*1e12
  let fall_ps = fall_delay*1e12
  let rise_time_ps = rise_time*1e12
  let fall_time_ps = fall_time*1e12
  echo "address $a: delay rise $&rise_ps ps, fall $&fall_ps ps; edge rise $&rise_time_ps ps, fall $&fall_time_ps ps"
  if rise_delay > worst_rise
    let worst_rise = rise_delay
  end
  if fall_delay > worst_fall
    let worst_fall = fall_delay
  end
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $r <> $a
      meas tran other max v(wl$r) from=$&t0 to=$&t1
      if other > worst_other
        let worst_other = other
      end
      if other > low
        let errors = errors + 1
        echo "row $r rose during access to $a"
      end
    end
  end
  let cycle = cycle + 1
end

* replica row follows rwlen
meas tran rwl_rise trig v(rwlen) val=$&half rise=1 targ v(rwl) val=$&half rise=1
meas tran rwl_fall trig v(rwlen) val=$&half fall=1 targ v(rwl) val=$&half fall=1
meas tran rwl_pulses when v(rwl)=$&half rise=6
let rwl_rise_ps = rwl_rise*1e12
let rwl_fall_ps = rwl_fall*1e12
let worst_rise_ps = worst_rise*1e12
let worst_fall_ps = worst_fall*1e12
let worst_other_mv = worst_other*1e3
echo "wlen_to_wl_rise_ps = $&worst_rise_ps"
echo "wlen_to_wl_fall_ps = $&worst_fall_ps"
echo "rwlen_to_rwl_rise_ps = $&rwl_rise_ps"
echo "rwlen_to_rwl_fall_ps = $&rwl_fall_ps"
echo "unselected_wl_max_mv = $&worst_other_mv"
echo "row_errors = $&errors"
.endc
.end
