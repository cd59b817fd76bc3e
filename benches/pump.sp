PFD, charge pump, filter and bias bench

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param tref=3.2n step=30p
.param twin=48.8n

* supplies, ramped in 0.3 ns
vvdd vdd 0 pwl(0 0 0.3n {vdd})
vvcc vcc 0 pwl(0 0 0.3n {vcc})

* static logic levels
xtie_hi high vdd 0 sg13g2_tiehi
xtie_lo low vdd 0 sg13g2_tielo

* held pumps at vcp 0.3, 0.55 and 0.8 V, one sourcing and one sinking at each, each on its own bias
* vcp is held through 7 ohm of rppd, so the pin moves by about 3 mV at the full current.
xbias_ulo iref_ulo vbt_ulo vdd vcc 0 bias
xcp_ulo high low low high vcp_ulo high low low low high low low low low iref_ulo rdy_ulo vdd 0 cp
xr_ulo vcp_ulo am_ulo 0 rppd w=40u l=0.8u
vam_ulo am_ulo held_lo 0
xbias_dlo iref_dlo vbt_dlo vdd vcc 0 bias
xcp_dlo low high high low vcp_dlo high low low low high low low low low iref_dlo rdy_dlo vdd 0 cp
xr_dlo vcp_dlo am_dlo 0 rppd w=40u l=0.8u
vam_dlo held_lo am_dlo 0
vheld_lo held_lo 0 0.3

xbias_umid iref_umid vbt_umid vdd vcc 0 bias
xcp_umid high low low high vcp_umid high low low low high low low low low iref_umid rdy_umid vdd 0 cp
xr_umid vcp_umid am_umid 0 rppd w=40u l=0.8u
vam_umid am_umid held_mid 0
xbias_dmid iref_dmid vbt_dmid vdd vcc 0 bias
xcp_dmid low high high low vcp_dmid high low low low high low low low low iref_dmid rdy_dmid vdd 0 cp
xr_dmid vcp_dmid am_dmid 0 rppd w=40u l=0.8u
vam_dmid held_mid am_dmid 0
vheld_mid held_mid 0 0.55

xbias_uhi iref_uhi vbt_uhi vdd vcc 0 bias
xcp_uhi high low low high vcp_uhi high low low low high low low low low iref_uhi rdy_uhi vdd 0 cp
xr_uhi vcp_uhi am_uhi 0 rppd w=40u l=0.8u
vam_uhi am_uhi held_hi 0
xbias_dhi iref_dhi vbt_dhi vdd vcc 0 bias
xcp_dhi low high high low vcp_dhi high low low low high low low low low iref_dhi rdy_dhi vdd 0 cp
xr_dhi vcp_dhi am_dhi 0 rppd w=40u l=0.8u
vam_dhi held_hi am_dhi 0
vheld_hi held_hi 0 0.8

* reference driver and enable request
* The pumps are enabled by their own ready flags, after a request at 40 ns, as the sequencer does.
vref_src ref_src 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
vreq req_src 0 pwl(0 0 40n 0 40.05n {vdd})
xreq req req_src_b vdd 0 sg13g2_inv_1
xreq_b req_src_b req_src vdd 0 sg13g2_inv_1

* phase sweeps into the loop filter at vcp 0.37, 0.55 and 0.75 V, each chain on its own bias
* The feedback period is 30 ps short of the reference, so the phase error falls by 30 ps a cycle as
* it does during pull-in, from +165 ps at the reference edge at 49 ns through zero near 67 ns. The
* filter carries the pump's real ripple, which a held vcp would hide: a slow switch driver let that
* ripple steer a quarter of the charge into the dummy branch while the held currents stayed exact.
vfb_s fb_s_src 0 pulse(0 {vdd} 1.615n 50p 50p {tref/2-50p} {tref-30p})

xbias_s037 iref_s037 vbt_s037 vdd vcc 0 bias
xdrv_rs037a ref_s037_b ref_src vdd 0 sg13g2_inv_1
xdrv_rs037b ref_s037 ref_s037_b vdd 0 sg13g2_inv_2
xdrv_fs037a fb_s037_b fb_s_src vdd 0 sg13g2_inv_1
xdrv_fs037b fb_s037 fb_s037_b vdd 0 sg13g2_inv_2
xen_s037 en_s037 rdy_s037 req vdd 0 sg13g2_and2_1
xpfd_s037 ref_s037 fb_s037 up_s037 upb_s037 dn_s037 dnb_s037 win_s037 vdd 0 pfd
xcp_s037 up_s037 upb_s037 dn_s037 dnb_s037 out_s037 en_s037 low low low high low low low low iref_s037 rdy_s037 vdd 0 cp
vam_s037 out_s037 vcp_s037 0
xlpf_s037 vcp_s037 vtune_s037 0 lpf
xvar_s037 vtune_s037 0 cap_cmim w=24.5u l=24.5u  ; 0.9 pF, the banks' varactors near the window's low end
* wire estimates
cw_ref_s037 ref_s037 0 10f
cw_fb_s037 fb_s037 0 10f
cw_up_s037 up_s037 0 5f
cw_dn_s037 dn_s037 0 5f
cw_vcp_s037 vcp_s037 0 20f
cw_vtune_s037 vtune_s037 0 20f
* filter preset, with every MIM capacitor's inner node
.ic v(vcp_s037)=0.37 v(out_s037)=0.37 v(xlpf_s037.zero)=0.37 v(vtune_s037)=0.37
.ic v(xvar_s037.1)=0.37 v(xlpf_s037.xc1_01.1)=0.37 v(xlpf_s037.xc1_02.1)=0.37 v(xlpf_s037.xc1_03.1)=0.37 v(xlpf_s037.xc1_04.1)=0.37
.ic v(xlpf_s037.xc1_05.1)=0.37 v(xlpf_s037.xc1_06.1)=0.37 v(xlpf_s037.xc1_07.1)=0.37 v(xlpf_s037.xc1_08.1)=0.37 v(xlpf_s037.xc1_09.1)=0.37
.ic v(xlpf_s037.xc1_10.1)=0.37 v(xlpf_s037.xc1_11.1)=0.37 v(xlpf_s037.xc1_12.1)=0.37 v(xlpf_s037.xc1_13.1)=0.37 v(xlpf_s037.xc1_14.1)=0.37
.ic v(xlpf_s037.xc1_15.1)=0.37 v(xlpf_s037.xc1_16.1)=0.37 v(xlpf_s037.xc1_17.1)=0.37 v(xlpf_s037.xc1_18.1)=0.37 v(xlpf_s037.xc1_19.1)=0.37
.ic v(xlpf_s037.xc1_20.1)=0.37 v(xlpf_s037.xc1_21.1)=0.37 v(xlpf_s037.xc1_22.1)=0.37 v(xlpf_s037.xc1_23.1)=0.37 v(xlpf_s037.xc1_24.1)=0.37
.ic v(xlpf_s037.xc1_25.1)=0.37 v(xlpf_s037.xc2_1.1)=0.37 v(xlpf_s037.xc2_2.1)=0.37 v(xlpf_s037.xc2_3.1)=0.37 v(xlpf_s037.xc2_4.1)=0.37

xbias_s055 iref_s055 vbt_s055 vdd vcc 0 bias
xdrv_rs055a ref_s055_b ref_src vdd 0 sg13g2_inv_1
xdrv_rs055b ref_s055 ref_s055_b vdd 0 sg13g2_inv_2
xdrv_fs055a fb_s055_b fb_s_src vdd 0 sg13g2_inv_1
xdrv_fs055b fb_s055 fb_s055_b vdd 0 sg13g2_inv_2
xen_s055 en_s055 rdy_s055 req vdd 0 sg13g2_and2_1
xpfd_s055 ref_s055 fb_s055 up_s055 upb_s055 dn_s055 dnb_s055 win_s055 vdd 0 pfd
xcp_s055 up_s055 upb_s055 dn_s055 dnb_s055 out_s055 en_s055 low low low high low low low low iref_s055 rdy_s055 vdd 0 cp
vam_s055 out_s055 vcp_s055 0
xlpf_s055 vcp_s055 vtune_s055 0 lpf
xvar_s055 vtune_s055 0 cap_cmim w=24.5u l=24.5u  ; same heaviest load at mid-window, where the varactors give 0.42 pF
* wire estimates
cw_ref_s055 ref_s055 0 10f
cw_fb_s055 fb_s055 0 10f
cw_up_s055 up_s055 0 5f
cw_dn_s055 dn_s055 0 5f
cw_vcp_s055 vcp_s055 0 20f
cw_vtune_s055 vtune_s055 0 20f
* filter preset, with every MIM capacitor's inner node
.ic v(vcp_s055)=0.55 v(out_s055)=0.55 v(xlpf_s055.zero)=0.55 v(vtune_s055)=0.55
.ic v(xvar_s055.1)=0.55 v(xlpf_s055.xc1_01.1)=0.55 v(xlpf_s055.xc1_02.1)=0.55 v(xlpf_s055.xc1_03.1)=0.55 v(xlpf_s055.xc1_04.1)=0.55
.ic v(xlpf_s055.xc1_05.1)=0.55 v(xlpf_s055.xc1_06.1)=0.55 v(xlpf_s055.xc1_07.1)=0.55 v(xlpf_s055.xc1_08.1)=0.55 v(xlpf_s055.xc1_09.1)=0.55
.ic v(xlpf_s055.xc1_10.1)=0.55 v(xlpf_s055.xc1_11.1)=0.55 v(xlpf_s055.xc1_12.1)=0.55 v(xlpf_s055.xc1_13.1)=0.55 v(xlpf_s055.xc1_14.1)=0.55
.ic v(xlpf_s055.xc1_15.1)=0.55 v(xlpf_s055.xc1_16.1)=0.55 v(xlpf_s055.xc1_17.1)=0.55 v(xlpf_s055.xc1_18.1)=0.55 v(xlpf_s055.xc1_19.1)=0.55
.ic v(xlpf_s055.xc1_20.1)=0.55 v(xlpf_s055.xc1_21.1)=0.55 v(xlpf_s055.xc1_22.1)=0.55 v(xlpf_s055.xc1_23.1)=0.55 v(xlpf_s055.xc1_24.1)=0.55
.ic v(xlpf_s055.xc1_25.1)=0.55 v(xlpf_s055.xc2_1.1)=0.55 v(xlpf_s055.xc2_2.1)=0.55 v(xlpf_s055.xc2_3.1)=0.55 v(xlpf_s055.xc2_4.1)=0.55

xbias_s075 iref_s075 vbt_s075 vdd vcc 0 bias
xdrv_rs075a ref_s075_b ref_src vdd 0 sg13g2_inv_1
xdrv_rs075b ref_s075 ref_s075_b vdd 0 sg13g2_inv_2
xdrv_fs075a fb_s075_b fb_s_src vdd 0 sg13g2_inv_1
xdrv_fs075b fb_s075 fb_s075_b vdd 0 sg13g2_inv_2
xen_s075 en_s075 rdy_s075 req vdd 0 sg13g2_and2_1
xpfd_s075 ref_s075 fb_s075 up_s075 upb_s075 dn_s075 dnb_s075 win_s075 vdd 0 pfd
xcp_s075 up_s075 upb_s075 dn_s075 dnb_s075 out_s075 en_s075 low low low high low low low low iref_s075 rdy_s075 vdd 0 cp
vam_s075 out_s075 vcp_s075 0
xlpf_s075 vcp_s075 vtune_s075 0 lpf
xvar_s075 vtune_s075 0 cap_cmim w=24.5u l=24.5u  ; same heaviest load at the high end, where the varactors give 0.25 pF
* wire estimates
cw_ref_s075 ref_s075 0 10f
cw_fb_s075 fb_s075 0 10f
cw_up_s075 up_s075 0 5f
cw_dn_s075 dn_s075 0 5f
cw_vcp_s075 vcp_s075 0 20f
cw_vtune_s075 vtune_s075 0 20f
* filter preset, with every MIM capacitor's inner node
.ic v(vcp_s075)=0.75 v(out_s075)=0.75 v(xlpf_s075.zero)=0.75 v(vtune_s075)=0.75
.ic v(xvar_s075.1)=0.75 v(xlpf_s075.xc1_01.1)=0.75 v(xlpf_s075.xc1_02.1)=0.75 v(xlpf_s075.xc1_03.1)=0.75 v(xlpf_s075.xc1_04.1)=0.75
.ic v(xlpf_s075.xc1_05.1)=0.75 v(xlpf_s075.xc1_06.1)=0.75 v(xlpf_s075.xc1_07.1)=0.75 v(xlpf_s075.xc1_08.1)=0.75 v(xlpf_s075.xc1_09.1)=0.75
.ic v(xlpf_s075.xc1_10.1)=0.75 v(xlpf_s075.xc1_11.1)=0.75 v(xlpf_s075.xc1_12.1)=0.75 v(xlpf_s075.xc1_13.1)=0.75 v(xlpf_s075.xc1_14.1)=0.75
.ic v(xlpf_s075.xc1_15.1)=0.75 v(xlpf_s075.xc1_16.1)=0.75 v(xlpf_s075.xc1_17.1)=0.75 v(xlpf_s075.xc1_18.1)=0.75 v(xlpf_s075.xc1_19.1)=0.75
.ic v(xlpf_s075.xc1_20.1)=0.75 v(xlpf_s075.xc1_21.1)=0.75 v(xlpf_s075.xc1_22.1)=0.75 v(xlpf_s075.xc1_23.1)=0.75 v(xlpf_s075.xc1_24.1)=0.75
.ic v(xlpf_s075.xc1_25.1)=0.75 v(xlpf_s075.xc2_1.1)=0.75 v(xlpf_s075.xc2_2.1)=0.75 v(xlpf_s075.xc2_3.1)=0.75 v(xlpf_s075.xc2_4.1)=0.75

* in_window copies, feedback lagging by a growing phase, two interleaved ramps
vref_w ref_w_src 0 pulse(0 {vdd} {twin+0.2n} 50p 50p {tref/2-50p} {tref})
vfb_w1 fb_w1_src 0 pulse(0 {vdd} {twin+0.2n+step} 50p 50p {tref/2-50p} {tref+step})
vfb_w2 fb_w2_src 0 pulse(0 {vdd} {twin+0.2n+1.5*step} 50p 50p {tref/2-50p} {tref+step})
xdrv_rw1a ref_w1_b ref_w_src vdd 0 sg13g2_inv_1
xdrv_rw1b ref_w1 ref_w1_b vdd 0 sg13g2_inv_2
xdrv_rw2a ref_w2_b ref_w_src vdd 0 sg13g2_inv_1
xdrv_rw2b ref_w2 ref_w2_b vdd 0 sg13g2_inv_2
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

.options klu

.control
set num_threads=1
set all_ok = 1

* The run starts from zero with the filters preset. An operating point with the presets failed at
* ss and -40 C, and ngspice's transient fallback dropped them, so the sweeps ran near vcp 0.07 V.
echo "pump: transient from the supply ramp, 92 ns"
tran 2p 92n 0 20p uic
meas tran vdd_end find v(vdd) at=50n
let half_v = vdd_end/2
set half = $&half_v

* held currents, each read twice 9 ns apart to show it has settled, both directions at the same time
let up_lo_i = i(vam_ulo)*1e6
let up_mid_i = i(vam_umid)*1e6
let up_hi_i = i(vam_uhi)*1e6
let dn_lo_i = i(vam_dlo)*1e6
let dn_mid_i = i(vam_dmid)*1e6
let dn_hi_i = i(vam_dhi)*1e6
meas tran up_lo_a find up_lo_i at=81n
meas tran up_lo find up_lo_i at=90n
meas tran up_mid_a find up_mid_i at=81n
meas tran up_mid find up_mid_i at=90n
meas tran up_hi_a find up_hi_i at=81n
meas tran up_hi find up_hi_i at=90n
meas tran dn_lo_a find dn_lo_i at=81n
meas tran dn_lo find dn_lo_i at=90n
meas tran dn_mid_a find dn_mid_i at=81n
meas tran dn_mid find dn_mid_i at=90n
meas tran dn_hi_a find dn_hi_i at=81n
meas tran dn_hi find dn_hi_i at=90n
meas tran pin_ulo find v(vcp_ulo) at=90n
meas tran pin_dlo find v(vcp_dlo) at=90n
meas tran pin_uhi find v(vcp_uhi) at=90n
meas tran pin_dhi find v(vcp_dhi) at=90n
let drifts = vector(6)
let drifts[0] = abs(up_lo-up_lo_a)/up_lo
let drifts[1] = abs(up_mid-up_mid_a)/up_mid
let drifts[2] = abs(up_hi-up_hi_a)/up_hi
let drifts[3] = abs(dn_lo-dn_lo_a)/dn_lo
let drifts[4] = abs(dn_mid-dn_mid_a)/dn_mid
let drifts[5] = abs(dn_hi-dn_hi_a)/dn_hi
let drift_pct = vecmax(drifts)*100
echo "pump: largest drift between the two reads $&drift_pct %"
if drift_pct > 0.3
  set all_ok = 0
  echo "pump: a held current has not settled"
end
let mis_lo = 200*(up_lo-dn_lo)/(up_lo+dn_lo)
let mis_mid = 200*(up_mid-dn_mid)/(up_mid+dn_mid)
let mis_hi = 200*(up_hi-dn_hi)/(up_hi+dn_hi)
echo "pump: vcp 0.3 V, up $&up_lo uA, down $&dn_lo uA, mismatch $&mis_lo %"
echo "pump: vcp 0.55 V, up $&up_mid uA, down $&dn_mid uA, mismatch $&mis_mid %"
echo "pump: vcp 0.8 V, up $&up_hi uA, down $&dn_hi uA, mismatch $&mis_hi %"
let mismatches = vector(3)
let mismatches[0] = abs(mis_lo)
let mismatches[1] = abs(mis_mid)
let mismatches[2] = abs(mis_hi)
let worst = vecmax(mismatches)

* held currents for pump_post.py, which scales the sweeps' charge by them
echo "0.3 $&up_lo $&dn_lo" > held.txt
echo "0.55 $&up_mid $&dn_mid" >> held.txt
echo "0.8 $&up_hi $&dn_hi" >> held.txt

* phase sweeps, reduced by pump_post.py
wrdata sweep.txt i(vam_s037) v(ref_s037) v(fb_s037) v(vcp_s037) i(vam_s055) v(ref_s055) v(fb_s055) v(vcp_s055) i(vam_s075) v(ref_s075) v(fb_s075) v(vcp_s075)

* replica settling from the supply ramp, on the pump sinking at 0.55 V, measured by pump_post.py
wrdata replica.txt v(xcp_dmid.vbn) v(rdy_dmid)

* in_window against the phase error, fb lagging
* The two ramps interleave, so the samples step by 15 ps. Stale values are cleared before each find.
let first_out = 1000
let last_in = 0
let cycle = 0
while cycle < 9
  let sample_time = 49e-9 + cycle*3.2e-9 + 2.5e-9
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

* report
echo "pump_ok = $all_ok"
if $all_ok = 1
  echo "icp_up_ua = $&up_mid"
  echo "icp_dn_ua = $&dn_mid"
  echo "cp_mismatch_pct = $&worst"
  echo "in_window_ps = $&in_window_ps"
end
rusage time
.endc
.end
