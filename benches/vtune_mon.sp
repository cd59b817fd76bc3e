Window monitor trip points

.include $ROOT/blocks/vtune_mon.spice

* supply, ramped in 0.3 ns
vvdd vdd 0 pwl(0 0 0.3n {vdd})

* slow ramps through the low and the high trip point, one rising and one falling, 0.1 mV/ns
* The reference settles in about 1 us from the ramp, so the ramps start at 1.2 us. Averaging the
* rising and falling crossings removes the comparators' delay to first order.
vmon_r mon_r_src 0 pwl(0 0.27 1.2u 0.27 1.8u 0.33 1.85u 0.77 1.9u 0.77 2.5u 0.83)
vmon_f mon_f_src 0 pwl(0 0.33 1.2u 0.33 1.8u 0.27 1.85u 0.83 1.9u 0.83 2.5u 0.77)
xr_mon_r mon_r_src mon_r 0 rppd w=1u l=3.7u
xr_mon_f mon_f_src mon_f 0 rppd w=1u l=3.7u
xmon_r mon_r low_r high_r lvl_low_r lvl_mid_r lvl_high_r vdd 0 vtune_mon
xmon_f mon_f low_f high_f lvl_low_f lvl_mid_f lvl_high_f vdd 0 vtune_mon
cw_mon_r mon_r 0 20f           ; wire estimate
cw_mon_f mon_f 0 20f           ; wire estimate

* flag loads, one pump-side gate each
xld_lr ld_lr low_r vdd 0 sg13g2_inv_1
xld_lf ld_lf low_f vdd 0 sg13g2_inv_1
xld_hr ld_hr high_r vdd 0 sg13g2_inv_1
xld_hf ld_hf high_f vdd 0 sg13g2_inv_1

.options klu

.control
set num_threads=1
echo "vtune_mon: transient from the supply ramp, 2.5 us"
tran 0.2n 2.5u 0 1n
meas tran vdd_end find v(vdd) at=1.1u
let half_v = vdd_end/2
set half = $&half_v

* reference settled before the ramps
meas tran ref_a find v(xmon_r.bg_o) at=1.0u
meas tran ref_b find v(xmon_r.bg_o) at=1.2u
let ref_drift_mv = abs(ref_b-ref_a)*1e3
echo "vtune_mon: reference moved $&ref_drift_mv mV from 1.0 to 1.2 us"
set mon_ok = 1
if ref_drift_mv > 1
  set mon_ok = 0
  echo "vtune_mon: reference not settled"
end

* crossings
meas tran t_low_r when v(low_r)=$half fall=1 from=1.2u to=1.85u
meas tran t_low_f when v(low_f)=$half rise=1 from=1.2u to=1.85u
meas tran t_high_r when v(high_r)=$half rise=1 from=1.9u
meas tran t_high_f when v(high_f)=$half fall=1 from=1.9u
meas tran v_low_r find v(mon_r) at=$&t_low_r
meas tran v_low_f find v(mon_f) at=$&t_low_f
meas tran v_high_r find v(mon_r) at=$&t_high_r
meas tran v_high_f find v(mon_f) at=$&t_high_f
let trip_low_v = (v_low_r+v_low_f)/2
let trip_high_v = (v_high_r+v_high_f)/2
echo "vtune_mon: low trip $&v_low_r V rising, $&v_low_f V falling"
echo "vtune_mon: high trip $&v_high_r V rising, $&v_high_f V falling"

* report
echo "vtune_mon_ok = $mon_ok"
if $mon_ok = 1
  echo "trip_low_v = $&trip_low_v"
  echo "trip_high_v = $&trip_high_v"
end
rusage time
.endc
.end
