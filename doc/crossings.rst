Crossing runs
=============

Each block's short bench was run once at the three crossings of the
specification's ranges that ``crossings/qpll_crossings.toml`` defines:
ss_cold (ss, 1.14 V, -40 C, resistors, capacitors and HBTs wcs), ff_hot_low
(ff, 1.14 V, 105 C, all bcs) and tt_rwcs_cbcs (tt, 1.2 V, 27 C, resistors
wcs, capacitors bcs). Every run is one bench at one crossing, made with
``signoff sim crossings/qpll_crossings.toml BENCH --corner CROSSING`` from
commit ccfb7cd, and every figure comes from the schematic. The pump bench
was left out because it is being changed. A limit is the figure's row in
``signoff/qpll.limits.toml`` or ``signoff/qpll.toml``, and a figure without
a row is printed only. Run times are wall-clock minutes with two runs on the
machine at once, against the bench's limit (30 minutes where the
configuration sets none). ``make crossings`` repeats the runs, together with
the pump bench.

.. list-table::
   :header-rows: 1
   :widths: 10 22 16 12 12 12 16

   * - Bench
     - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - tt_rwcs_cbcs
     - Result
   * - divider
     - divide_ratio
     - 32 cycles
     - no value
     - 32
     - 32
     - fail at ss_cold
   * - divider
     - fb_cycles_counted
     - no row
     - no value
     - 7
     - 6
     -
   * - divider
     - johnson_ok
     - at least 1
     - no value
     - 1
     - 1
     - fail at ss_cold
   * - divider
     - johnson_clocks_read
     - no row
     - no value
     - 78
     - 81
     -
   * - divider
     - johnson_recover_clocks
     - no row
     - no value
     - 3
     - 3
     -
   * - divider
     - johnson_recover_ok
     - at least 1
     - no value
     - 1
     - 1
     - fail at ss_cold
   * - divider
     - c2c_stop_v
     - at most 0.05 V
     - no value
     - 0.0168
     - 0.0132
     - fail at ss_cold
   * - divider
     - c2c_stop_ua
     - no row
     - no value
     - 174.19
     - 111.14
     -
   * - divider
     - c2c_duty_pct
     - no row
     - no value
     - 52.601
     - 54.312
     -
   * - divider
     - c2c_delay_ps
     - no row
     - no value
     - 146.83
     - 174.08
     -
   * - divider
     - bias_settled_ns
     - no row
     - no value
     - 18.38
     - 19.538
     -
   * - divider
     - fb_rise_ps
     - no row
     - no value
     - 40.447
     - 40.295
     -
   * - divider
     - fb_period_ns
     - no row
     - no value
     - 3.2
     - 3.2001
     -
   * - divider
     - run time (min)
     - at most 20
     - 9.6
     - 8.7
     - 7.3
     - pass
   * - gate
     - out_max
     - no row
     - 2.3678
     - 2.3705
     - 2.4911
     -
   * - gate
     - out_min
     - no row
     - 2.0545
     - 2.0028
     - 2.1444
     -
   * - gate
     - cc_avg
     - no row
     - -0.0034099
     - -0.0045912
     - -0.0037487
     -
   * - gate
     - dd_avg
     - no row
     - 1.5414e-10
     - -8.0002e-09
     - -3.7467e-10
     -
   * - gate
     - buf_rise
     - no row
     - 2.8235e-11
     - 2.5399e-11
     - 2.8326e-11
     -
   * - gate
     - buf_fall
     - no row
     - 2.2198e-11
     - 2.078e-11
     - 2.2756e-11
     -
   * - gate
     - buf_rise_ps
     - no row
     - 28.235
     - 25.399
     - 28.326
     -
   * - gate
     - buf_fall_ps
     - no row
     - 22.198
     - 20.78
     - 22.756
     -
   * - gate
     - buf_swing_mv
     - no row
     - 313.29
     - 367.72
     - 346.75
     -
   * - gate
     - gate_supply_ma
     - no row
     - 3.4099
     - 4.5912
     - 3.7487
     -
   * - gate
     - min_pulse_pct
     - at least 40 %
     - 48.61
     - 49.03
     - 48.86
     - pass
   * - gate
     - park_level_ok
     - at least 1
     - 1
     - 1
     - 1
     - pass
   * - gate
     - run time (min)
     - at most 30
     - 1.6
     - 1.7
     - 1.1
     - pass
   * - seqflop
     - lead1_avg
     - no row
     - 1.14
     - 1.14
     - 1.2
     -
   * - seqflop
     - lead2_avg
     - no row
     - -2.2362e-08
     - 1.1548e-05
     - 5.2441e-08
     -
   * - seqflop
     - lead3_avg
     - no row
     - 1.14
     - 1.14
     - 1.2
     -
   * - seqflop
     - lead4_avg
     - no row
     - -4.393e-09
     - 1.1525e-05
     - 6.9158e-08
     -
   * - seqflop
     - nominal_pp
     - no row
     - 0.85721
     - 0.86128
     - 0.85568
     -
   * - seqflop
     - smallest_pp
     - no row
     - 0.25338
     - 0.25191
     - 0.25033
     -
   * - seqflop
     - flop_cc
     - no row
     - -0.0038607
     - -0.0051696
     - -0.004242
     -
   * - seqflop
     - vdd_level
     - no row
     - 1.14
     - 1.14
     - 1.2
     -
   * - seqflop
     - clock_pp_mv
     - no row
     - 857.21
     - 861.28
     - 855.68
     -
   * - seqflop
     - clock_min_pp_mv
     - no row
     - 253.38
     - 251.91
     - 250.34
     -
   * - seqflop
     - flop_supply_ma
     - no row
     - 0.96518
     - 1.2924
     - 1.0605
     -
   * - seqflop
     - orders_read
     - at least 2 orders
     - 2
     - 2
     - 2
     - pass
   * - seqflop
     - run time (min)
     - at most 30
     - 6.0
     - 5.1
     - 5.7
     - pass
   * - vtune_mon
     - vdd_end
     - no row
     - 1.14
     - 1.14
     - 1.2
     -
   * - vtune_mon
     - ref_a
     - no row
     - 0.79618
     - 0.80183
     - 0.79837
     -
   * - vtune_mon
     - ref_b
     - no row
     - 0.79632
     - 0.80246
     - 0.79771
     -
   * - vtune_mon
     - t_low_r
     - no row
     - 1.5286e-06
     - 1.551e-06
     - 1.534e-06
     -
   * - vtune_mon
     - t_low_f
     - no row
     - 1.5876e-06
     - 1.559e-06
     - 1.5814e-06
     -
   * - vtune_mon
     - t_high_r
     - no row
     - 2.2755e-06
     - 2.3209e-06
     - 2.2928e-06
     -
   * - vtune_mon
     - t_high_f
     - no row
     - 2.3236e-06
     - 2.2565e-06
     - 2.312e-06
     -
   * - vtune_mon
     - v_low_r
     - no row
     - 0.30285
     - 0.30509
     - 0.30339
     -
   * - vtune_mon
     - v_low_f
     - no row
     - 0.29125
     - 0.2941
     - 0.29186
     -
   * - vtune_mon
     - v_high_r
     - no row
     - 0.80754
     - 0.81208
     - 0.80927
     -
   * - vtune_mon
     - v_high_f
     - no row
     - 0.78764
     - 0.79435
     - 0.7888
     -
   * - vtune_mon
     - vtune_mon_ok
     - no row
     - 1
     - 1
     - 1
     -
   * - vtune_mon
     - trip_low_v
     - 0.29 to 0.31 V
     - 0.29705
     - 0.2996
     - 0.29763
     - pass
   * - vtune_mon
     - trip_high_v
     - 0.79 to 0.81 V
     - 0.79759
     - 0.80322
     - 0.79904
     - pass
   * - vtune_mon
     - run time (min)
     - at most 10
     - 0.2
     - 0.1
     - 0.2
     - pass

Divider at ss_cold
------------------

At ss_cold the divider bench gives no figure, because its script finds only
one whole fb cycle. Both CML dividers divide correctly, but the CMOS stages
of cml2cmos are too slow at ss, 1.14 V and -40 C. The second stage (1u/2u,
driving the 4u/8u output stage) rises to only 0.86 V in the 400 ps period,
so ck25 swings from 0.45 to 1.19 V at 10 GHz and is high for 80 % of the
period. At 11 GHz it stays between 0.72 and 1.18 V and never crosses
vdd/2. The Johnson counter counts 68 input cycles in one fb cycle and then
stops.

cml2cmos now has its first stage at 4u/8u and its second at 2u/4u, which
gives ck25 full swing at 11 GHz at every corner and crossing with a duty
cycle of 54 to 57 %. The change moves the fb phase, so at ss_hot, where the
bias settles at 27.4 ns, the old bench would have left four whole fb cycles
to count, one short of its script's minimum. The bench's 10 GHz stretch
therefore grew from 41 to 45 ns and its transient from 62 to 66 ns. On a
copy with both changes the divider bench met every row at tt, ss_hot,
ff_cold and the three crossings, in at most 13 minutes a run. The parked
cml2cmos draws more (315 uA at ff_hot_low against 174 uA), and c2c_stop_v
stays at or below 23 mV. The other crossing runs above were made before the
change.

Pump at the crossings
---------------------

The pump bench was run after the pump's changes. At ff_hot_low the worst
mismatch is 0.60 % and the static offset -0.48 ps, at tt_rwcs_cbcs 0.17 %
and +2.97 ps. At ss_cold the lock sampler's in_window never rises at any
phase from 30 to 285 ps, so the bench prints neither figure and fails there.
The cause is the PFD's sampling delay at ss, 1.14 V and -40 C. A slower
delay cell widened the window past 285 ps at tt and gave irregular results
at ss_cold, so the PFD is unchanged and the case is open.

These pump figures come from the pump before its switch drivers were
changed to turn on fast and off after a middle-stage delay, which restored
the charge gain on short pulses (see the failures). The pump bench has not
been run at the crossings since then.

Pump at ss and -40 C after the lock sampler's repair
----------------------------------------------------

The lock sampler now samples each clock input one delay cell after the
other clock rises, which raised in_window at ss_cold at every vcp. The pump
bench with the bisection of the static offset in lock was then run at
ss_cold (``signoff sim crossings/qpll_crossings.toml pump --corner ss_cold``,
schematic): mismatch 0.131 %, charge gain on short pulses 0.983, replica
ready 40.7 ns, and static offset -5.89, -3.37 and +2.89 ps at vcp 0.35, 0.55
and 0.75 V, so the offset misses 5 ps at 0.35 V there as at ss_hot (pending).
``ss_cold_high`` (ss, 1.26 V, -40 C) was added to the crossings and has not
been run yet. None of the other benches has been run at the crossings with
the new oscillator and the bias block's bandgap.
