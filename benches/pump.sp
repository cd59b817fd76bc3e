PFD, charge pump, filter and bias bench

.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/pfd.spice
.include $ROOT/blocks/cp.spice
.include $ROOT/blocks/lpf.spice
.include $ROOT/blocks/vtune_mon.spice

.param tref=3.2n step=30p

* supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvdd_bias vdd_bias 0 {vdd}
vvcc_bias vcc_bias 0 {vcc}

* static logic levels
xtie_hi high vdd 0 sg13g2_tiehi
xtie_lo low vdd 0 sg13g2_tielo

* bias on its own supplies, one unit tail on vbt
xbias_a iref_a vbt_a vdd_bias vcc_bias 0 bias
xload_a iref_a iref_a vdd vdd sg13_lv_pmos w=12u l=1u ng=2   ; the pump's input unit
vunit unit_c 0 {vcc}
xq_unit unit_c vbt_a unit_e 0 npn13G2 Nx=1               ; unit tail cell
xr_unit unit_e 0 0 rppd w=1u l=3.5u                       ; unit emitter resistor

* second bias with 200 uA drawn from vbt
xbias_b iref_b vbt_b vdd vcc 0 bias
xload_b iref_b iref_b vdd vdd sg13_lv_pmos w=12u l=1u ng=2   ; the pump's input unit
xr_base vbt_b 0 0 rppd w=1u l=19.9u                       ; 5.2 kohm draws the 200 uA of base current
vunit_b unit_c_b 0 {vcc}
xq_unit_b unit_c_b vbt_b unit_e_b 0 npn13G2 Nx=1         ; unit tail cell
xr_unit_b unit_e_b 0 0 rppd w=1u l=3.5u                   ; unit emitter resistor

* pump held sourcing, vcp from the sweep source
xbias_u iref_u vbt_u vdd vcc 0 bias
xcp_u high low low high vcp_u high low high low iref_u vdd 0 cp
vam_up vcp_u vcp_dc 0

* pump held sinking
xbias_d iref_d vbt_d vdd vcc 0 bias
xcp_d low high high low vcp_d high low high low iref_d vdd 0 cp
vam_dn vcp_dc vcp_d 0
vcp_dc vcp_dc 0 0.55

* window monitor on a swept input
vmon mon_in 0 0.55
xmon mon_in mon_low mon_high vdd 0 vtune_mon

* reference and feedback drivers, phase zero, one driver a phase detector
vref_src ref_src 0 pulse(0 {vdd} 0.2n 50p 50p {tref/2-50p} {tref})
vfb_src fb_src 0 pulse(0 {vdd} 0.2n 50p 50p {tref/2-50p} {tref})
xdrv_ref1 ref_b ref_src vdd 0 sg13g2_inv_1
xdrv_ref2 ref ref_b vdd 0 sg13g2_inv_2
xdrv_fb1 fb_b fb_src vdd 0 sg13g2_inv_1
xdrv_fb2 fb fb_b vdd 0 sg13g2_inv_2
xdrv_rw1a ref_w1_b ref_src vdd 0 sg13g2_inv_1
xdrv_rw1b ref_w1 ref_w1_b vdd 0 sg13g2_inv_2
xdrv_rw2a ref_w2_b ref_src vdd 0 sg13g2_inv_1
xdrv_rw2b ref_w2 ref_w2_b vdd 0 sg13g2_inv_2
cw_ref ref 0 10f               ; wire estimate
cw_fb fb 0 10f                 ; wire estimate

* locked chain at phase zero
xbias_t iref_t vbt_t vdd vcc 0 bias
xpfd ref fb up upb dn dnb in_window vdd 0 pfd
xcp up upb dn dnb cp_out high low low high iref_t vdd 0 cp
vam_q cp_out vcp 0
xlpf vcp vtune 0 lpf
xmon_t vtune vctrl_low vctrl_high vdd 0 vtune_mon
cw_up up 0 5f                  ; wire estimate
cw_dn dn 0 5f                  ; wire estimate
cw_vcp vcp 0 20f               ; wire estimate
cw_vtune vtune 0 20f           ; wire estimate
.ic v(vcp)=0.55 v(xlpf.zero)=0.55 v(vtune)=0.55

* feedback drivers that lag by a growing phase, two interleaved ramps
vfb_w1 fb_w1_src 0 pulse(0 {vdd} {0.2n+step} 50p 50p {tref/2-50p} {tref+step})
vfb_w2 fb_w2_src 0 pulse(0 {vdd} {0.2n+1.5*step} 50p 50p {tref/2-50p} {tref+step})
xdrv_w1a fb_w1_b fb_w1_src vdd 0 sg13g2_inv_1
xdrv_w1b fb_w1 fb_w1_b vdd 0 sg13g2_inv_2
xdrv_w2a fb_w2_b fb_w2_src vdd 0 sg13g2_inv_1
xdrv_w2b fb_w2 fb_w2_b vdd 0 sg13g2_inv_2
xpfd_w1 ref_w1 fb_w1 up_w1 upb_w1 dn_w1 dnb_w1 win_w1 vdd 0 pfd
xpfd_w2 ref_w2 fb_w2 up_w2 upb_w2 dn_w2 dnb_w2 win_w2 vdd 0 pfd

* pump input gates as the window copies' load
xld_w1a ld_w1a up_w1 high vdd 0 sg13g2_nand2_1
xld_w1b ld_w1b upb_w1 low vdd 0 sg13g2_nor2_1
xld_w1c ld_w1c dnb_w1 low vdd 0 sg13g2_nor2_1
xld_w1d ld_w1d dn_w1 high vdd 0 sg13g2_nand2_1
xld_w2a ld_w2a up_w2 high vdd 0 sg13g2_nand2_1
xld_w2b ld_w2b upb_w2 low vdd 0 sg13g2_nor2_1
xld_w2c ld_w2c dnb_w2 low vdd 0 sg13g2_nor2_1
xld_w2d ld_w2d dn_w2 high vdd 0 sg13g2_nand2_1

.control
set num_threads=1

* Raise the iteration limits, because the first point of a sweep at ss_hot otherwise falls back to
* a transient operating point that takes minutes or fails.
option itl1=400 itl2=200
set all_ok = 1

* bias operating point
echo "pump: bias operating point"
op
let half = v(vdd)/2
set half = $&half
let vbt_v = v(vbt_a)
set vbt_v = $&vbt_v
let unit_tail_ua = -i(vunit)*1e6
set unit_tail_ua = $&unit_tail_ua
let bias_supply_ua = -(i(vvdd_bias)+i(vvcc_bias))*1e6
set bias_supply_ua = $&bias_supply_ua
let bias_vdd_ua = -i(vvdd_bias)*1e6
set bias_vdd_ua = $&bias_vdd_ua
let bias_vcc_ua = -i(vvcc_bias)*1e6
set bias_vcc_ua = $&bias_vcc_ua
let vbt_droop_mv = (v(vbt_a)-v(vbt_b))*1e3
set vbt_droop_mv = $&vbt_droop_mv
echo "pump: vbt $vbt_v V, unit tail $unit_tail_ua uA, droop at 200 uA $vbt_droop_mv mV"

* pump currents across the control window
echo "pump: pump currents at vcp 0.3, 0.55 and 0.8 V"
dc vcp_dc 0.3 0.8 0.25
let iu = i(vam_up)*1e6
let idn = i(vam_dn)*1e6
let mismatch = 200*(iu-idn)/(iu+idn)
let worst = 0
let point = 0
while point < 3
  let vcp_point = v(vcp_dc)[point]
  let up_point = iu[point]
  let dn_point = idn[point]
  let mismatch_point = mismatch[point]
  echo "pump: vcp $&vcp_point V, up $&up_point uA, down $&dn_point uA, mismatch $&mismatch_point %"
  if abs(mismatch_point) > worst
    let worst = abs(mismatch_point)
  end
  let point = point + 1
end
let icp_up_ua = iu[1]
set icp_up_ua = $&icp_up_ua
let icp_dn_ua = idn[1]
set icp_dn_ua = $&icp_dn_ua
set cp_mismatch_pct = $&worst

* window monitor trip points
* The sweep starts at 0.2 V, because a start at 0.25 V failed to converge at ss_hot.
echo "pump: window monitor sweep"
dc vmon 0.2 0.9 0.002
meas dc mon_low when v(mon_low)=$half fall=1
meas dc mon_high when v(mon_high)=$half rise=1
set vtune_mon_low_v = $&mon_low
set vtune_mon_high_v = $&mon_high
echo "pump: window monitor trips at $vtune_mon_low_v V and $vtune_mon_high_v V"

* locked chain and window ramps
echo "pump: transient, 9 reference cycles"
tran 2p 29.5n 0 10p

* reset pulse at phase zero
meas tran wup trig v(up) val=$half rise=5 targ v(up) val=$half fall=5
meas tran wdn trig v(dn) val=$half rise=5 targ v(dn) val=$half fall=5
let reset_pulse_ps = wup*1e12
set reset_pulse_ps = $&reset_pulse_ps
let reset_pulse_dn_ps = wdn*1e12
set reset_pulse_dn_ps = $&reset_pulse_dn_ps

* net charge over five cycles at phase zero
meas tran qnet integ i(vam_q) from=8.6n to=24.6n
let icp_avg = ($icp_up_ua+$icp_dn_ua)/2*1e-6
let charge_fc = qnet/5*1e15
let static_offset_ps = -qnet/5/icp_avg*1e12
set static_offset_ps = $&static_offset_ps
echo "pump: net charge $&charge_fc fC a cycle at phase zero"

* in_window against the phase error, fb lagging
* The two ramps interleave, so the samples step by 15 ps. Stale values are cleared before each find.
let first_out = 1000
let last_in = 0
let cycle = 0
while cycle < 9
  let sample_time = 0.2e-9 + cycle*3.2e-9 + 2.5e-9
  let win1 = -1
  let win2 = -1
  meas tran win1 find v(win_w1) at=$&sample_time
  meas tran win2 find v(win_w2) at=$&sample_time
  let phase1 = 30*(cycle+1)
  let phase2 = 30*(cycle+1.5)
  echo "pump: phase $&phase1 ps in_window $&win1, phase $&phase2 ps in_window $&win2"
  if win1 < -0.5
    set all_ok = 0
  end
  if win2 < -0.5
    set all_ok = 0
  end
  if win1 > $half
    if phase1 > last_in
      let last_in = phase1
    end
  else
    if phase1 < first_out
      let first_out = phase1
    end
  end
  if win2 > $half
    if phase2 > last_in
      let last_in = phase2
    end
  else
    if phase2 < first_out
      let first_out = phase2
    end
  end
  let cycle = cycle + 1
end
if first_out = 1000
  set all_ok = 0
  echo "pump: in_window never fell"
end
if last_in = 0
  set all_ok = 0
  echo "pump: in_window never high"
end
if last_in > first_out
  set all_ok = 0
  echo "pump: in_window came back above the first miss"
end
let in_window_ps = (last_in + first_out)/2
set in_window_ps = $&in_window_ps

* report
echo "pump_ok = $all_ok"
echo "icp_up_ua = $icp_up_ua"
echo "icp_dn_ua = $icp_dn_ua"
echo "cp_mismatch_pct = $cp_mismatch_pct"
echo "static_offset_ps = $static_offset_ps"
echo "reset_pulse_ps = $reset_pulse_ps"
echo "reset_pulse_dn_ps = $reset_pulse_dn_ps"
echo "in_window_ps = $in_window_ps"
echo "vbt_v = $vbt_v"
echo "vbt_droop_mv = $vbt_droop_mv"
echo "unit_tail_ua = $unit_tail_ua"
echo "bias_supply_ua = $bias_supply_ua"
echo "bias_vdd_ua = $bias_vdd_ua"
echo "bias_vcc_ua = $bias_vcc_ua"
echo "vtune_mon_low_v = $vtune_mon_low_v"
echo "vtune_mon_high_v = $vtune_mon_high_v"
rusage time
.endc
.end
