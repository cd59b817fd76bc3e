PFD and pump static offset in lock, by bisection of the feedback phase

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param tref=3.2n

* supplies, ramped in 0.3 ns
vvdd vdd 0 pwl(0 0 0.3n {vdd})
vvcc vcc 0 pwl(0 0 0.3n {vcc})

* static logic levels
xtie_hi high vdd 0 sg13g2_tiehi
xtie_lo low vdd 0 sg13g2_tielo

* reference and enable request, as the sequencer gives them
vref_src ref_src 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
vreq req_src 0 pwl(0 0 40n 0 40.05n {vdd})
xreq req req_src_b vdd 0 sg13g2_inv_1
xreq_b req_src_b req_src vdd 0 sg13g2_inv_1

* locked chains at vcp 0.35, 0.55 and 0.75 V, each on its own bias and feedback source
* The control block moves each feedback source's delay between bisection steps.

xbias_035 iref_035 vbt_035 vdd vcc 0 bias
vfb_035 fb_035_src 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
xdrv_r035a ref_035_b ref_src vdd 0 sg13g2_inv_1
xdrv_r035b ref_035 ref_035_b vdd 0 sg13g2_inv_2
xdrv_f035a fb_035_b fb_035_src vdd 0 sg13g2_inv_1
xdrv_f035b fb_035 fb_035_b vdd 0 sg13g2_inv_2
xen_035 en_035 rdy_035 req vdd 0 sg13g2_and2_1
xpfd_035 ref_035 fb_035 up_035 upb_035 dn_035 dnb_035 win_035 vdd 0 pfd
xcp_035 up_035 upb_035 dn_035 dnb_035 out_035 en_035 low low low high low low low low iref_035 rdy_035 vdd 0 cp
vam_035 out_035 vcp_035 0
xlpf_035 vcp_035 vtune_035 0 lpf
xvar_035 vtune_035 0 cap_cmim w=24.5u l=24.5u  ; 0.9 pF, the banks' varactors near the window's low end
* wire estimates
cw_ref_035 ref_035 0 10f
cw_fb_035 fb_035 0 10f
cw_up_035 up_035 0 5f
cw_dn_035 dn_035 0 5f
cw_vcp_035 vcp_035 0 20f
cw_vtune_035 vtune_035 0 20f
* filter preset, with every MIM capacitor's inner node
.ic v(vcp_035)=0.35 v(out_035)=0.35 v(xlpf_035.zero)=0.35 v(vtune_035)=0.35
.ic v(xvar_035.1)=0.35 v(xlpf_035.xc1_01.1)=0.35 v(xlpf_035.xc1_02.1)=0.35 v(xlpf_035.xc1_03.1)=0.35 v(xlpf_035.xc1_04.1)=0.35
.ic v(xlpf_035.xc1_05.1)=0.35 v(xlpf_035.xc1_06.1)=0.35 v(xlpf_035.xc1_07.1)=0.35 v(xlpf_035.xc1_08.1)=0.35 v(xlpf_035.xc1_09.1)=0.35
.ic v(xlpf_035.xc1_10.1)=0.35 v(xlpf_035.xc1_11.1)=0.35 v(xlpf_035.xc1_12.1)=0.35 v(xlpf_035.xc1_13.1)=0.35 v(xlpf_035.xc1_14.1)=0.35
.ic v(xlpf_035.xc1_15.1)=0.35 v(xlpf_035.xc1_16.1)=0.35 v(xlpf_035.xc1_17.1)=0.35 v(xlpf_035.xc1_18.1)=0.35 v(xlpf_035.xc1_19.1)=0.35
.ic v(xlpf_035.xc1_20.1)=0.35 v(xlpf_035.xc1_21.1)=0.35 v(xlpf_035.xc1_22.1)=0.35 v(xlpf_035.xc1_23.1)=0.35 v(xlpf_035.xc1_24.1)=0.35
.ic v(xlpf_035.xc1_25.1)=0.35 v(xlpf_035.xc2_1.1)=0.35 v(xlpf_035.xc2_2.1)=0.35 v(xlpf_035.xc2_3.1)=0.35 v(xlpf_035.xc2_4.1)=0.35

xbias_055 iref_055 vbt_055 vdd vcc 0 bias
vfb_055 fb_055_src 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
xdrv_r055a ref_055_b ref_src vdd 0 sg13g2_inv_1
xdrv_r055b ref_055 ref_055_b vdd 0 sg13g2_inv_2
xdrv_f055a fb_055_b fb_055_src vdd 0 sg13g2_inv_1
xdrv_f055b fb_055 fb_055_b vdd 0 sg13g2_inv_2
xen_055 en_055 rdy_055 req vdd 0 sg13g2_and2_1
xpfd_055 ref_055 fb_055 up_055 upb_055 dn_055 dnb_055 win_055 vdd 0 pfd
xcp_055 up_055 upb_055 dn_055 dnb_055 out_055 en_055 low low low high low low low low iref_055 rdy_055 vdd 0 cp
vam_055 out_055 vcp_055 0
xlpf_055 vcp_055 vtune_055 0 lpf
xvar_055 vtune_055 0 cap_cmim w=24.5u l=24.5u  ; 0.9 pF, same heaviest load at mid-window, where the varactors give 0.42 pF
* wire estimates
cw_ref_055 ref_055 0 10f
cw_fb_055 fb_055 0 10f
cw_up_055 up_055 0 5f
cw_dn_055 dn_055 0 5f
cw_vcp_055 vcp_055 0 20f
cw_vtune_055 vtune_055 0 20f
* filter preset, with every MIM capacitor's inner node
.ic v(vcp_055)=0.55 v(out_055)=0.55 v(xlpf_055.zero)=0.55 v(vtune_055)=0.55
.ic v(xvar_055.1)=0.55 v(xlpf_055.xc1_01.1)=0.55 v(xlpf_055.xc1_02.1)=0.55 v(xlpf_055.xc1_03.1)=0.55 v(xlpf_055.xc1_04.1)=0.55
.ic v(xlpf_055.xc1_05.1)=0.55 v(xlpf_055.xc1_06.1)=0.55 v(xlpf_055.xc1_07.1)=0.55 v(xlpf_055.xc1_08.1)=0.55 v(xlpf_055.xc1_09.1)=0.55
.ic v(xlpf_055.xc1_10.1)=0.55 v(xlpf_055.xc1_11.1)=0.55 v(xlpf_055.xc1_12.1)=0.55 v(xlpf_055.xc1_13.1)=0.55 v(xlpf_055.xc1_14.1)=0.55
.ic v(xlpf_055.xc1_15.1)=0.55 v(xlpf_055.xc1_16.1)=0.55 v(xlpf_055.xc1_17.1)=0.55 v(xlpf_055.xc1_18.1)=0.55 v(xlpf_055.xc1_19.1)=0.55
.ic v(xlpf_055.xc1_20.1)=0.55 v(xlpf_055.xc1_21.1)=0.55 v(xlpf_055.xc1_22.1)=0.55 v(xlpf_055.xc1_23.1)=0.55 v(xlpf_055.xc1_24.1)=0.55
.ic v(xlpf_055.xc1_25.1)=0.55 v(xlpf_055.xc2_1.1)=0.55 v(xlpf_055.xc2_2.1)=0.55 v(xlpf_055.xc2_3.1)=0.55 v(xlpf_055.xc2_4.1)=0.55

xbias_075 iref_075 vbt_075 vdd vcc 0 bias
vfb_075 fb_075_src 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
xdrv_r075a ref_075_b ref_src vdd 0 sg13g2_inv_1
xdrv_r075b ref_075 ref_075_b vdd 0 sg13g2_inv_2
xdrv_f075a fb_075_b fb_075_src vdd 0 sg13g2_inv_1
xdrv_f075b fb_075 fb_075_b vdd 0 sg13g2_inv_2
xen_075 en_075 rdy_075 req vdd 0 sg13g2_and2_1
xpfd_075 ref_075 fb_075 up_075 upb_075 dn_075 dnb_075 win_075 vdd 0 pfd
xcp_075 up_075 upb_075 dn_075 dnb_075 out_075 en_075 low low low high low low low low iref_075 rdy_075 vdd 0 cp
vam_075 out_075 vcp_075 0
xlpf_075 vcp_075 vtune_075 0 lpf
xvar_075 vtune_075 0 cap_cmim w=24.5u l=24.5u  ; 0.9 pF, same heaviest load at the high end, where the varactors give 0.25 pF
* wire estimates
cw_ref_075 ref_075 0 10f
cw_fb_075 fb_075 0 10f
cw_up_075 up_075 0 5f
cw_dn_075 dn_075 0 5f
cw_vcp_075 vcp_075 0 20f
cw_vtune_075 vtune_075 0 20f
* filter preset, with every MIM capacitor's inner node
.ic v(vcp_075)=0.75 v(out_075)=0.75 v(xlpf_075.zero)=0.75 v(vtune_075)=0.75
.ic v(xvar_075.1)=0.75 v(xlpf_075.xc1_01.1)=0.75 v(xlpf_075.xc1_02.1)=0.75 v(xlpf_075.xc1_03.1)=0.75 v(xlpf_075.xc1_04.1)=0.75
.ic v(xlpf_075.xc1_05.1)=0.75 v(xlpf_075.xc1_06.1)=0.75 v(xlpf_075.xc1_07.1)=0.75 v(xlpf_075.xc1_08.1)=0.75 v(xlpf_075.xc1_09.1)=0.75
.ic v(xlpf_075.xc1_10.1)=0.75 v(xlpf_075.xc1_11.1)=0.75 v(xlpf_075.xc1_12.1)=0.75 v(xlpf_075.xc1_13.1)=0.75 v(xlpf_075.xc1_14.1)=0.75
.ic v(xlpf_075.xc1_15.1)=0.75 v(xlpf_075.xc1_16.1)=0.75 v(xlpf_075.xc1_17.1)=0.75 v(xlpf_075.xc1_18.1)=0.75 v(xlpf_075.xc1_19.1)=0.75
.ic v(xlpf_075.xc1_20.1)=0.75 v(xlpf_075.xc1_21.1)=0.75 v(xlpf_075.xc1_22.1)=0.75 v(xlpf_075.xc1_23.1)=0.75 v(xlpf_075.xc1_24.1)=0.75
.ic v(xlpf_075.xc1_25.1)=0.75 v(xlpf_075.xc2_1.1)=0.75 v(xlpf_075.xc2_2.1)=0.75 v(xlpf_075.xc2_3.1)=0.75 v(xlpf_075.xc2_4.1)=0.75

.options method=trap klu reltol=1e-4

.control
set num_threads=1

* bisection bracket and schedule
* Step s moves the feedback delays 2.5 ns after reference edge 27+7s, lets five cycles settle and
* integrates the pump charge over the next two. After a phase step the charge a cycle settles with a
* time constant of about 1.2 cycles at ss_hot and vcp 0.75 V. With three settling cycles the two read
* cycles still differed by 4.5 % of the step's change, which failed the agreement check on the first
* 6 ps step. The first step starts 50 ns after the request, because at ss_hot vbn still
* creeps by 0.3 % at 55 ns and 0.1 % at 65 ns, and 0.1 % of the sink over the reset pulse is 0.2 fC
* a cycle. Phases are fb after ref, in ps. The bracket lives in
* the const plot, because a vector made in the paused transient's plot is overwritten on resume.
let bound = 12
let steps = 6
let first_edge = 28
let low = vector(3)*0 - bound
let high = vector(3)*0 + bound
let phase = (low + high)/2
let delay = vector(3)*0
let step = 0
let last = steps
let level = 0
let stop_time = 1e-9 + (first_edge + 6)*3.2e-9 + 2.5e-9
echo "pump_offset: transient from the supply ramp, 6 bisection steps of 7 cycles from 90 ns"
stop when time > $&stop_time
tran 2p 250n 0 20p uic

while step < last
  setplot tran1
  if const.step = 0
    meas tran vdd_level find v(vdd) at=20n
    let half = vdd_level/2
    meas tran enable_035 when v(en_035)=$&half rise=1
    meas tran enable_055 when v(en_055)=$&half rise=1
    meas tran enable_075 when v(en_075)=$&half rise=1
    let enables = vector(3)
    let enables[0] = enable_035*1e9
    let enables[1] = enable_055*1e9
    let enables[2] = enable_075*1e9
    let enabled_ns = vecmax(enables)
    echo "pump_enabled_ns = $&enabled_ns"
    let reset_from = 1e-9 + (const.first_edge + 3)*3.2e-9 - 0.5e-9
    meas tran reset_up_s trig v(up_055) val=$&half td=$&reset_from rise=1 targ v(up_055) val=$&half td=$&reset_from fall=1
    meas tran reset_dn_s trig v(dn_055) val=$&half td=$&reset_from rise=1 targ v(dn_055) val=$&half td=$&reset_from fall=1
    let reset_pulse_ps = reset_up_s*1e12
    let reset_pulse_dn_ps = reset_dn_s*1e12
    echo "reset_pulse_ps = $&reset_pulse_ps"
    echo "reset_pulse_dn_ps = $&reset_pulse_dn_ps"
    let window_at = 1e-9 + (const.first_edge + 4)*3.2e-9 + 2.4e-9
    meas tran lock_035 find v(win_035) at=$&window_at
    meas tran lock_055 find v(win_055) at=$&window_at
    meas tran lock_075 find v(win_075) at=$&window_at
    echo "lock_window_035 = $&lock_035"
    echo "lock_window_055 = $&lock_055"
    echo "lock_window_075 = $&lock_075"
  end

  * charge of each of the two settled cycles, in fC
  let cycle_one = 1e-9 + (const.first_edge + 7*const.step + 5)*3.2e-9 - 0.8e-9
  let cycle_two = cycle_one + 3.2e-9
  let cycle_end = cycle_two + 3.2e-9
  meas tran q035_one integ i(vam_035) from=$&cycle_one to=$&cycle_two
  meas tran q035_two integ i(vam_035) from=$&cycle_two to=$&cycle_end
  meas tran q055_one integ i(vam_055) from=$&cycle_one to=$&cycle_two
  meas tran q055_two integ i(vam_055) from=$&cycle_two to=$&cycle_end
  meas tran q075_one integ i(vam_075) from=$&cycle_one to=$&cycle_two
  meas tran q075_two integ i(vam_075) from=$&cycle_two to=$&cycle_end
  let charge = vector(3)
  let charge[0] = (q035_one + q035_two)/2*1e15
  let charge[1] = (q055_one + q055_two)/2*1e15
  let charge[2] = (q075_one + q075_two)/2*1e15
  let number = const.step
  let shown = const.phase
  let a = q035_one*1e15
  let b = q035_two*1e15
  let p = shown[0]
  echo "$&number 0.35 $&p $&a $&b" >> bisect.txt
  let a = q055_one*1e15
  let b = q055_two*1e15
  let p = shown[1]
  echo "$&number 0.55 $&p $&a $&b" >> bisect.txt
  let a = q075_one*1e15
  let b = q075_two*1e15
  let p = shown[2]
  echo "$&number 0.75 $&p $&a $&b" >> bisect.txt
  echo "pump_offset: step $&number, phases $&shown ps, charges $&charge fC a cycle"

  * narrow each bracket on the sign of its charge
  setplot const
  if step = 0
    let level = tran1.vdd_level
  end
  let charge = tran1.charge
  let chain = 0
  while chain < 3
    if charge[chain] > 0
      let high[chain] = phase[chain]
    else
      let low[chain] = phase[chain]
    end
    let phase[chain] = (low[chain] + high[chain])/2
    let chain = chain + 1
  end

  * after the last step, read any bracket end that was never measured
  if step = steps - 1
    let chain = 0
    while chain < 3
      if low[chain] = -bound
        let phase[chain] = -bound
        let last = steps + 1
      end
      if high[chain] = bound
        let phase[chain] = bound
        let last = steps + 1
      end
      let chain = chain + 1
    end
  end

  * move the feedback edges and run on
  let step = step + 1
  if step < last
    let stop_time = 1e-9 + (first_edge + 7*step + 6)*3.2e-9 + 2.5e-9
    let delay = 1e-9 + phase*1e-12
    let delay_035 = delay[0]
    let delay_055 = delay[1]
    let delay_075 = delay[2]
    delete all
    stop when time > $&stop_time
    alter @vfb_035[pulse] = [ 0 $&level $&delay_035 50p 50p 1.55n 3.2n ]
    alter @vfb_055[pulse] = [ 0 $&level $&delay_055 50p 50p 1.55n 3.2n ]
    alter @vfb_075[pulse] = [ 0 $&level $&delay_075 50p 50p 1.55n 3.2n ]
    setplot tran1
    resume
  end
end
setplot const
echo "pump_offset: brackets from $&low to $&high ps"
rusage time
.endc
.end
