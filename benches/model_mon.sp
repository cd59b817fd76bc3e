Window monitor trip points for the loop model

.include header.spice
.include netlist.spice

* supply, ramped in 0.3 ns
vvdd vdd 0 pwl(0 0 0.3n {vdd})

* Slow ramps through the low and the high trip point, one rising and one falling, 0.25 mV/ns.
* The reference settles in about 1 us from the ramp, so the ramps start at 1.2 us.
vmon_r mon_r_src 0 pwl(0 0.27 1.2u 0.27 1.44u 0.33 1.49u 0.77 1.53u 0.77 1.77u 0.83)
vmon_f mon_f_src 0 pwl(0 0.33 1.2u 0.33 1.44u 0.27 1.49u 0.83 1.53u 0.83 1.77u 0.77)
xr_mon_r mon_r_src mon_r 0 rppd w=1u l=3.7u
xr_mon_f mon_f_src mon_f 0 rppd w=1u l=3.7u
xmon_r mon_r low_r high_r tap_low_r tap_mid_r tap_high_r vdd 0 vtune_mon
xmon_f mon_f low_f high_f tap_low_f tap_mid_f tap_high_f vdd 0 vtune_mon
cw_mon_r mon_r 0 20f
cw_mon_f mon_f 0 20f

* flag loads, one logic input each
xld_lr ld_lr low_r vdd 0 sg13g2_inv_1
xld_lf ld_lf low_f vdd 0 sg13g2_inv_1
xld_hr ld_hr high_r vdd 0 sg13g2_inv_1
xld_hf ld_hf high_f vdd 0 sg13g2_inv_1

.options klu
.save v(vdd) v(mon_r) v(mon_f) v(low_r) v(low_f) v(high_r) v(high_f) v(xmon_r.bg_o)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
echo "model_mon: transient from the supply ramp, 1.77 us"
tran 0.2n 1.77u 0 1n
wrdata monitor.dat v(vdd) v(mon_r) v(mon_f) v(low_r) v(low_f) v(high_r) v(high_f) v(xmon_r.bg_o)
rusage trantime tranpoints
quit
.endc
.end
