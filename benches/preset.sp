Pump preset levels for the band search

.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/cp.spice
.include $ROOT/blocks/lpf.spice
.include $ROOT/blocks/vtune_mon.spice

* step times
.param t_low=1.5u t_mid=2.1u t_high=2.7u t_off=3.3u

* supplies, ramped in 0.3 ns
vvdd vdd 0 pwl(0 0 0.3n {vdd})
vvcc vcc 0 pwl(0 0 0.3n {vcc})

* static logic levels
xtie_hi high vdd 0 sg13g2_tiehi
xtie_lo low vdd 0 sg13g2_tielo

* sequencer outputs through two kit inverters each
* preset is asserted from the supply ramp with mid selected, as in the sequencer's start step, then
* selects 0.35 V, mid and 0.75 V, and is released at the end.
vpreset preset_src 0 pwl(0 0 0.3n {vdd} {t_off} {vdd} {t_off+100p} 0)
vsel0 sel0_src 0 pwl(0 0 {t_low} 0 {t_low+100p} {vdd} {t_mid} {vdd} {t_mid+100p} 0)
vsel1 sel1_src 0 pwl(0 0 {t_high} 0 {t_high+100p} {vdd})
xdrv_pr1 preset_b preset_src vdd 0 sg13g2_inv_1
xdrv_pr2 preset preset_b vdd 0 sg13g2_inv_1
xdrv_s01 sel0_b sel0_src vdd 0 sg13g2_inv_1
xdrv_s02 sel0 sel0_b vdd 0 sg13g2_inv_1
xdrv_s11 sel1_b sel1_src vdd 0 sg13g2_inv_1
xdrv_s12 sel1 sel1_b vdd 0 sg13g2_inv_1

* pump held off with its phase inputs idle, filter, and the banks' varactors near the window's low end
xbias iref vbt vdd vcc 0 bias
xcp low high low high vcp low preset sel0 sel1 high low
+ level_low level_mid level_high iref ready vdd 0 cp
xlpf vcp vtune 0 lpf
xvar vtune 0 cap_cmim w=24.5u l=24.5u       ; 0.9 pF, the heaviest varactor load in the window
xmon vtune vctrl_low vctrl_high level_low level_mid level_high vdd 0 vtune_mon

* flag loads, one logic gate each
xld_low ld_low vctrl_low vdd 0 sg13g2_inv_1
xld_high ld_high vctrl_high vdd 0 sg13g2_inv_1
xld_ready ld_ready ready vdd 0 sg13g2_inv_1

* wire estimates
cw_preset preset 0 10f
cw_sel0 sel0 0 10f
cw_sel1 sel1 0 10f
cw_vcp vcp 0 20f
cw_vtune vtune 0 20f
cw_level_low level_low 0 20f
cw_level_mid level_mid 0 20f
cw_level_high level_high 0 20f

.options method=trap klu

.control
set num_threads=1
set all_ok = 1

echo "preset: transient from the supply ramp, 3.4 us"
tran 0.1n 3.4u 0 0.2n

* settled levels, read 10 ns before each step
meas tran vt_mid0 find v(vtune) at=1.49u
meas tran vt_low find v(vtune) at=2.09u
meas tran vt_mid find v(vtune) at=2.69u
meas tran vt_high find v(vtune) at=3.29u
meas tran vc_mid0 find v(vcp) at=1.49u
meas tran vc_low find v(vcp) at=2.09u
meas tran vc_mid find v(vcp) at=2.69u
meas tran vc_high find v(vcp) at=3.29u
meas tran str_mid0 find v(level_mid) at=1.49u
meas tran str_low find v(level_low) at=2.09u
meas tran str_mid find v(level_mid) at=2.69u
meas tran str_high find v(level_high) at=3.29u
meas tran zero_low find v(xlpf.zero) at=2.09u
meas tran zero_mid find v(xlpf.zero) at=2.69u
meas tran zero_high find v(xlpf.zero) at=3.29u

* level errors against the string, on vtune and on vcp
let errors = vector(8)
let errors[0] = abs(vt_mid0-str_mid0)
let errors[1] = abs(vt_low-str_low)
let errors[2] = abs(vt_mid-str_mid)
let errors[3] = abs(vt_high-str_high)
let errors[4] = abs(vc_mid0-str_mid0)
let errors[5] = abs(vc_low-str_low)
let errors[6] = abs(vc_mid-str_mid)
let errors[7] = abs(vc_high-str_high)
let error_mv = vecmax(errors)*1e3
let lag_low_mv = (zero_low-vt_low)*1e3
let lag_mid_mv = (zero_mid-vt_mid)*1e3
let lag_high_mv = (zero_high-vt_high)*1e3
echo "preset: string taps $&str_low, $&str_mid, $&str_high V"
echo "preset: vtune $&vt_low, $&vt_mid, $&vt_high V, first mid $&vt_mid0 V"
echo "preset: C1 still $&lag_low_mv, $&lag_mid_mv, $&lag_high_mv mV from vtune at the reads"

* settling, the last time vtune is over 2 mV from its read within each step's window
* The step time is the select pin's crossing, so the two inverters inside cp count as settling.
meas tran vdd_end find v(vdd) at=1u
let half_v = vdd_end/2
set half = $&half_v
meas tran t_step_low when v(sel0)=$half rise=1
meas tran t_step_mid when v(sel0)=$half fall=1
meas tran t_step_high when v(sel1)=$half rise=1
let off_low = abs(v(vtune)-vt_low) gt 2e-3
let off_mid = abs(v(vtune)-vt_mid) gt 2e-3
let off_high = abs(v(vtune)-vt_high) gt 2e-3
let in_low = (time gt t_step_low) and (time lt 2.09e-6)
let in_mid = (time gt t_step_mid) and (time lt 2.69e-6)
let in_high = (time gt t_step_high) and (time lt 3.29e-6)
let last_low = vecmax((off_low and in_low)*time)
let last_mid = vecmax((off_mid and in_mid)*time)
let last_high = vecmax((off_high and in_high)*time)
let settle_low = (last_low-t_step_low)*1e9
let settle_mid = (last_mid-t_step_mid)*1e9
let settle_high = (last_high-t_step_high)*1e9
let settles = vector(3)
let settles[0] = settle_low
let settles[1] = settle_mid
let settles[2] = settle_high
echo "preset: settled within 2 mV in $&settle_low ns to low, $&settle_mid ns back to mid, $&settle_high ns to high"
if vecmin(settles) < 0
  set all_ok = 0
  echo "preset: vtune never left 2 mV of a new level"
end
if vecmax(settles) > 500
  set all_ok = 0
  echo "preset: a level had not settled 90 ns before its read"
end
let settle_ns = vecmax(settles)

* start-up, the last time before the first step that vtune is over 2 mV from mid
let off_start = abs(v(vtune)-vt_mid0) gt 2e-3
let in_start = time lt t_step_low
let valid_ns = vecmax((off_start and in_start)*time)*1e9
echo "preset: mid level valid $&valid_ns ns after the supply ramp"
meas tran str_a find v(level_mid) at=1.0u
meas tran str_b find v(level_mid) at=1.4u
let str_drift_mv = abs(str_b-str_a)*1e3
echo "preset: mid tap moved $&str_drift_mv mV from 1.0 to 1.4 us"
if valid_ns > 1400
  set all_ok = 0
  echo "preset: mid level not valid before the first step"
end

* preset current and release
meas tran i_on avg i(vvdd) from=3.2u to=3.29u
meas tran i_off avg i(vvdd) from=3.38u to=3.4u
let preset_ma = (i_off-i_on)*1e3
echo "preset: supply current $&preset_ma mA higher while preset is asserted"
meas tran vt_release find v(vtune) at=3.4u
let release_mv = (vt_release-vt_high)*1e3
echo "preset: vtune moved $&release_mv mV in the 100 ns after release"

* report
echo "preset_ok = $all_ok"
if $all_ok = 1
  echo "preset_low_v = $&vt_low"
  echo "preset_mid_v = $&vt_mid"
  echo "preset_high_v = $&vt_high"
  echo "string_low_v = $&str_low"
  echo "string_mid_v = $&str_mid"
  echo "string_high_v = $&str_high"
  echo "preset_error_mv = $&error_mv"
  echo "preset_settle_ns = $&settle_ns"
  echo "preset_valid_ns = $&valid_ns"
end
rusage time
.endc
.end
