Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification, the kit's model cards and Liberty, and by working each failing
case through by hand. A second reading of the revised plan added three cases
(R1 to R3). The table keeps every case that held, its severity, the fix taken
and the run that covers it. Where the covering part is not built yet, the
case stands on the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Pre-buffers at 0.5 mA per follower slew-limit on 70 to 88 fF, and I
       carries the divider and flop clocks while Q carries less, so about 10
       degrees of I/Q skew.
     - fatal
     - Followers at 2 mA a side behind a capacitive tap. Every load on I has
       a twin on Q: a dummy divider clock stage and the sequence flop's dummy
       inputs.
     - Loads and twins are in ``qpll_clocks`` (``blocks/qpll_top.spice``).
       The sequence flop bench measures 25.06 ps from I to Q at the flop
       inputs against 25.00 ps (tt, schematic). The quadrature rows need the
       quad bench, which is not built yet (pending).
   * - 2
     - A kit-flop PFD has a 0.3 to 0.45 ns reset pulse, so 5 % pump
       mismatch gives 15 to 23 ps of static offset against the 20 ps lock
       row.
     - serious
     - Pump matched to 1 % over the control window with a replica branch.
       Offset budget 5 ps. Loop run sized from the behavioural loop.
     - Pump bench: ``pump_mismatch`` 0.20 % at tt (schematic).
       ``static_offset`` is -6.6 ps at tt since the filter was rescaled, so
       it stays pending. The loop bench prints ``static_offset_ps``.
   * - 3
     - Varactor span of 1.4 steps shrinks to 1.13 at ss_hot, so band overlap
       falls to 13 to 18 % against 20 %.
     - fatal at ss_hot
     - Varactor spans 1.9 steps at typical and 1.5 at ss_hot over a fixed
       0.3 to 0.8 V window.
     - qvco bench (schematic): overlap 74.9 % at tt and 50.3 % at ss_hot,
       range 9.02 to 10.97 GHz at tt and 8.60 to 10.55 GHz at ss_hot. The
       measured varactor span is larger than planned: Kvco 0.6 to 0.95 GHz/V
       over the window ends, and 1.48 GHz/V between 0.45 and 0.65 V in the
       loop calibration at tt.
   * - 4
     - A neighbour comparison with one count of error keeps a band whose
       reach misses the target, so the loop rails and never locks.
     - serious
     - Reach check after the successive approximation.
     - Logic bench cases ``reach_short``, ``reach_at`` and ``reach_past``
       (counts of 1282, 1283 and 1284 against a margin of 3), and the model
       bench's lock time at 9.8, 10.0 and 10.2 GHz. See also R2.
   * - 5
     - A beta-multiplier pump current moves Icp R1 by 1.58 and 0.61 times
       at the corners, so bandwidth and margin leave their window.
     - fatal
     - Pump reference is vdd/2 across an rppd resistor matched to R1.
     - Pump bench: 112 uA at tt, and Icp R1 follows only the supply. The
       bandwidth and margin rows need the model (pending). The first filter
       was sized 2 pi too high in loop gain, see the failures.
   * - 6
     - The loss-of-reference detector needs two equal Gray samples and flags
       after 16.05 to 16.4 periods.
     - serious
     - Flag on a sample that advances by 2 or less. Pump holdover from the
       feedback domain.
     - Model bench ``lor_flag_periods`` over four stop phases of clk_fb4,
       stuck high and stuck low: 13.6 periods at tt and ss_hot. Logic bench
       cases ``lor_short_*``, ``lor_long``, ``lor_burst`` and ``lor_glitch``.
   * - 7
     - Tail kick and restart repeat the same start in a noiseless run, so a
       wrong first sequence ends in a fault.
     - fatal
     - Directed start-up. See R1 for the corrected mechanism.
     - qvco bench ``startup_order`` (``i_leads_q``): met at tt and ss_hot,
       open at ff_cold.
   * - 8
     - A frequency count of one in 64 reports lock with the pump off, and
       misses a railed control voltage.
     - serious
     - Lock from the PFD's lock sampler, window comparators on vtune.
     - ``in_window`` in the PFD and ``vtune_mon`` are built. Logic bench
       cases ``pump_off`` (never locks), ``rail_acquire`` and ``rail_lock``
       (a 3.5 % reference step and ramp rail vctrl and restart).
   * - 9
     - With no reference at reset release the tail stays off and lor never
       rises.
     - serious
     - Tail on at reset release, lor set by reset and every kick.
     - Logic bench cases ``lor_reset`` (no reference at reset) and
       ``lor_kick`` (reference removed during a kick).
   * - 10
     - Logic frozen with the gate enabled reopens the outputs on a slow clock
       when the reference returns.
     - serious
     - Park latch in the feedback domain.
     - Logic bench cases ``lor_short_0`` to ``lor_short_270`` (1 us off and
       back at four phases) and ``lor_long``, which check that the outputs
       stay parked until ``locked`` has fallen and risen again. See R3.
   * - 11
     - Off bank switches with their nodes at vdd see 1.58 to 1.65 V.
     - serious (reliability)
     - Off-state nodes at vdd/2.
     - qvco bench ``tank_stress``: 1.311 V at tt, 1.255 V at ss_hot,
       1.43 V at ff_cold (open, no amplitude control yet).
   * - 12
     - Settling needs about 100 reference cycles, 25 to 75 minutes a corner.
     - serious (CI time)
     - Loop run sized from the behavioural loop; target 30 minutes a corner.
     - Loop bench ``run_minutes``. The whole deck costs 34 to 45 ms a time
       step with the benches side by side, so the 30 minute target is
       missed (see the failures). In the sign-off run of commit 1d30ff6 the
       loop bench took 56.8, 44.1 and 49.0 minutes at tt, ss_hot and
       ff_cold, with the KLU solver and the step at its 2 ps limit.
   * - R1
     - A kick on the I tank alone excites both modes equally, so the mode
       with the higher growth rate wins and retries repeat it.
     - fatal
     - The coupling phase of the transformer selects the I-leading mode.
     - qvco bench: a decaying Q-leading injection is applied and released,
       and ``i_leads_q`` reads the order after it. Met at tt and ss_hot, open
       at ff_cold. Own row ``startup_order_mismatch`` (startup bench): the
       same check from a supply ramp, tanks and sequence flop, in ten
       mismatch samples at tt.
   * - R2
     - The reach check accepts a band that locks at or past the loss-of-lock
       threshold.
     - serious
     - Reach check at 0.35 V and 0.75 V, 3 counts of 1280 beyond the
       target. The pump's preset buffer drives vcp to the window monitor's
       string taps at 0.35, 0.55 and 0.75 V, 50 mV inside its trip points.
     - Logic bench reach cases. Own rows ``preset_error`` and
       ``preset_settle`` (preset bench).
   * - R3
     - After a short reference loss the outputs stay parked with locked high.
     - serious
     - Synchronise lor into the reference domain, where it clears locked and
       restarts acquisition.
     - Logic bench short-loss cases, with the phase kept inside the window.
       The model bench's lock cases fail on any output edge before lock.

Review of the first transistor loop
-----------------------------------

The first transistor loop did not lock at tt. It was reviewed by reading
every netlist and bench, rerunning the loop at tt with more probes, and
running the block benches at three corners beyond the configuration's own.
The plan was revised and read once more against the specification (P1 to
P5). All figures below are from schematic simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The replica amplifier slewed its 8 pF node from a one-unit tail, so
       the pump sank nothing for 150 ns after the supply ramp and vtune ran
       away whatever the phase.
     - fatal
     - Start-up holds and a resistive replica node; a ``ready`` output; the
       loop closes only on a ready pump.
     - Own row ``replica_settle`` (pump bench): 32.2, 41.3 and 25.7 ns at
       tt, ss_hot and ff_cold against 50 ns. Loop bench lock rows.
   * - L2
     - The varactors put 0.25 to 0.9 pF on vtune beside a 95 fF C3, so the
       R3 pole fell on crossover (31 degrees).
     - fatal
     - R3 sized against the measured varactor load, no C3 of its own.
     - ``model/loop_linear.py`` on the measured load: 58.6 degrees or more
       at the window's low end. Loop bench lock rows.
   * - L3
     - The preset was read on an oscillator still heating up, and the hold
       opened 6 ns before the pump.
     - serious
     - Calibration and loop runs start with the HBT thermal nodes preset;
       the hold opens with the pump enable. The whole transistor run also
       reads the held oscillator 28 ns after the tail turns on and moves the
       preset onto 10 GHz, and holds C1 with vtune until the close.
     - Loop bench ``start_error_ps``, ``fb_period_ns``,
       ``held_frequency_ghz`` and lock rows.
   * - L4
     - The qvco bench read points 0.3 to 2.8 ns after a step, before the
       bank and gate feeds settle.
     - serious
     - A bench that reads each band at both ends of the range 15 ns or more
       after its step, with bias from the bias block, took 54 and 41
       minutes at tt and ss_hot and did not finish at ff_cold in 37, so it
       is not in CI yet.
     - Open (``qvco_settled_points`` on the pending list).
   * - L5
     - The pump bench's DC operating point failed at ss_hot and timed out at
       ff_cold.
     - serious
     - Supply ramp and transient holds at each vcp.
     - Pump bench at every corner, 8 to 9 minutes each.
   * - L6
     - Static offset of -6.6 ps at tt and -10.9 ps at ff, 1.14 V, 105 C,
       from unequal gate paths.
     - serious
     - Equal gate paths, aligned PFD complements, NMOS switches as wide as
       the PMOS.
     - Own rows ``static_offset``, ``pump_mismatch`` and ``pump_gain``
       (pump bench). The switch drivers turn on before their partners turn
       off, with the delay in the middle stage, and the up source keeps its
       headroom at 0.8 V and 1.14 V. The gain row was added after a slow
       turn-off cut the charge into the filter by a quarter on short pulses.
   * - L7
     - Tank amplitude from 0.17 V a side at ss_hot to 0.68 V at ff_cold:
       1.43 V on sg13_lv devices, 2.14 V collector to emitter, I not
       leading at ff_cold.
     - fatal at ff_cold
     - Graded base-switched tail cells and a peak detector were drawn up;
       they need 9.6 to 12.1 mA and lose quadrature at ff_cold, so they are
       not in the landed design.
     - Open (``tank_stress``, ``startup_order``, ``amplitude_control``).
   * - L8
     - The 6 Ohm emitter-path tail switch takes 29 to 33 mV of the 250 mV
       degeneration.
     - moderate
     - Tail switched at its bases (with the amplitude control).
     - Open with the amplitude control.
   * - L9
     - Window monitor thresholds followed vdd (0.285/0.760 V at ss_hot).
     - serious
     - Thresholds from a bandgap current.
     - Own rows ``trip_low`` and ``trip_high``: within 5 mV of 0.3 V and
       within 8 mV of 0.8 V at every corner and at the three crossings.
   * - L10
     - No port or interwinding capacitance in the transformer, no wire loads
       on the tanks.
     - serious
     - Pi model and wire loads drawn up with the amplitude control.
     - Open with the amplitude control.
   * - L11
     - vq = vdd/4 unfiltered, setting every tail and Icp.
     - moderate
     - 20 kOhm and 0.5 pF filter, bypassed for the first 10 ns.
     - Pump bench, bias start-up inside the replica's settling time.
   * - L12
     - cml2cmos parked at mid-rail with 0.3 mA when its input stopped.
     - moderate
     - Offset self-bias that holds a rail.
     - Own row ``c2c_park``: 10 to 13 mV from the rail at every corner
       (divider bench).
   * - L13
     - The loop bench replaced a missing fb period silently, accepted a short
       run and printed power from an unlocked loop.
     - serious (sign-off)
     - The fb period is printed and checked; the run must reach its end and
       pairs; power only from a locked run.
     - ``tests/test_loop_post.py``, ``tests/test_loop_run.py``.
   * - L14
     - 29 of 38 mutations of the measurement code passed every test.
     - serious
     - Known-answer, signed-worst and garbled-input tests.
     - ``tests/test_measure.py``, ``tests/test_gate_post.py``: 60 mutations
       applied by hand, each failed a test.
   * - L15
     - pip refused on a fresh machine, NumPy 2 not pinned.
     - serious (set-up)
     - A virtual environment under ``build/`` with pinned versions.
     - ``.ci/run`` with an empty HOME.
   * - P1
     - With the varactors as the third pole's capacitor, 0.9 pF at the low
       end exceeded C2, leaving 44 degrees.
     - serious
     - Pump at 440 uA and the filter scaled down: C2 3.75 pF, three times
       the largest measured load of 1.22 pF.
     - ``model/loop_linear.py`` at every corner and lock point.
   * - P2
     - A 160-count window resolves 0.625 %, coarser than the band overlap
       between the reach points.
     - serious
     - Johnson divide-by-8 whose state the band counter can sample.
     - Own rows ``johnson_order`` and ``johnson_recovery`` (divider bench).
       The logic bench checks every count against one made directly from
       the Johnson state.
   * - P3
     - A calibration that only steps down overstresses every device at
       ff_cold at each start.
     - serious
     - Step up from a code safe at ff_cold until amp_low.
     - Logic bench cases ``amplitude_slow`` and ``amplitude_fast`` on the
       model. The graded tail cells are open with the amplitude control.
   * - P4
     - After a short reference loss the phase can stay in the window, so the
       park latch never clears.
     - serious
     - lor synchronised into clk_ref4, held until acknowledged.
     - Logic bench short-loss and burst cases.
   * - P5
     - 40 cycles from a slow mode leave about 11 ps, and a corner's whole run
       takes 44 to 78 minutes.
     - serious (CI time)
     - Whole transistor run at tt, two-run scheme at ss_hot and ff_cold, runs
       started from an operating point with the HBT thermal nodes preset.
     - Loop bench ``run_minutes`` and ``ms_per_step`` at every corner. The
       whole sign-off run of commit 1d30ff6 took 59 minutes on a clean
       clone, its tt transistor run 51.1 minutes for 30 closed cycles.

Review of the logic and the model
---------------------------------

The logic, the real-number models, the model bench and the loop bench's step
comparison were read against the specification and the plan by a reviewer who
had no part in them, with small runs of the logic bench, the scenario runs and
probes in a scratch copy (no ngspice). The oscillator part of the fit, the
tests and the loop bench's internals were not read. Four cases held and are
fixed. The rows after them record the changes to the plan that came with the
logic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The linear analysis picked the pump trim with a nominal slope of 30
       counts while the logic used 32, so a lock point with a slope of 35
       counts was analysed at 0.75 times the current that the loop runs at.
     - serious
     - One nominal slope of 32. Where the slope lies within 2 counts of a
       threshold, both codes are analysed and the worse one counts.
     - Model bench ``bandwidth_mhz`` and ``phase_margin_deg``.
   * - M2
     - The reach check and the trim slope used presets at 0.35 V and 0.75 V
       that the pump could not make; its preset went only to vdd/2.
     - serious
     - Preset buffer in the pump, driven from the window monitor's string.
       The fit still takes the levels at their string values (pending).
     - Own rows ``preset_error`` and ``preset_settle``.
   * - M3
     - After a loss of lock the band and preset moved about 19 ns before the
       park latch closed the gates, so the outputs ran on a clock being
       retuned.
     - moderate
     - The sequencer holds band, pump and preset for 4 cycles after a loss
       of lock, while the park request closes the gates.
     - Logic bench: every case fails if the band or preset moves while the
       gates are open (the registers case, which sets a manual band on
       purpose, excepted).
   * - M4
     - The scenario runs printed outputs open before lock without failing.
     - moderate
     - Any output edge before lock, or a locked read without 128 edges,
       fails the run.
     - Model bench lock cases.
   * - N1
     - The successive approximation kept the highest band below the target,
       so the loop locked between 0.55 V and 0.75 V (0.65 to 0.71 V at tt),
       with little room for drift toward the 0.8 V trip.
     - moderate
     - The band whose mid count is nearest the target is kept. The coarse
       counts use 20 cycles, doubled, so the search is 0.75 us shorter.
     - Logic bench cases ``nearest_upper``, ``nearest_lower``,
       ``nearest_tie`` and ``band0_count``. Lock points at 0.50 to 0.52 V in
       the scenario runs at tt.
   * - N2
     - The oscillator gain varies from 0.45 to 1.7 GHz/V over the lock
       points, so one pump current cannot keep the bandwidth within 4 to
       10 MHz (3.52 MHz at ss_hot with a top trim of 1.5).
     - serious
     - The sequencer picks the trim from the slope between its mid and
       reach counts, and the pump's trim1 group has three units, so the
       codes give 0.75, 1.0, 1.5 and 1.75 times the nominal current.
     - Model bench ``bandwidth_mhz`` at every lock point and corner.
   * - N3
     - A count taken 2 cycles after a preset step reads vtune before the
       preset buffer has settled (up to 76 ns to 2 mV at ss_hot).
     - serious
     - Counts after a preset step wait 8 cycles (102 ns).
     - Logic bench count checks. Preset bench ``preset_settle``.
   * - N4
     - The preset levels and the window monitor follow its bandgap, which
       settles 0.70 to 0.85 us after the supply ramp.
     - moderate
     - Reset must be released at least 1 us after the supplies are up.
     - Preset bench, stated as an operating condition in the README.

Review of the calibrating loop
------------------------------

The calibrating loop was reviewed by rerunning the whole sign-off on a clean
clone, reading the loop's waveforms cycle by cycle, reading every oscillator,
loop, pump and logic source, and running small decks of the tank, the tail
with the bias block, the oscillator at each corner, the pump's locked chain
and the logic. A further reading of the revised plan, by hand and with a
linear third-order step model, added D1 to D5. The logic's cases (C11, C15's
crossing check, D2, D4) belong with the logic's repairs and its flow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The tank measured 344 Ohm against the coil's 629 Ohm: varactor
       branches with 0.5 um channels took 20 % of its conductance, the
       secondary 11 %, the base branches 7 % and the bank switches 5 %.
     - serious
     - Varactors of seven 0.3 um devices a half-side (Q 6 to 10), bank
       switches at Q near 30, 16 kOhm base feeds. The tank is 401, 458 and
       512 Ohm at bands 0, 4 and 7 at tt (369 to 513 Ohm over the corners).
     - ``qvco_tank`` bench at every corner, with each loader's share.
   * - C2
     - At ff_cold the oscillator split into unequal amplitudes and a 22
       degree error, because the mode was chosen by the lag of 1 kOhm base
       stoppers against the HBT input capacitance.
     - fatal at ff_cold
     - A 33 Ohm resistive share and 100 fF across each pair's emitters give
       35 to 48 degrees of coupling phase toward I leading, set by passives;
       stoppers cut to 200 Ohm.
     - ``qvco_tank`` coupling phase; ``qvco`` order from both initial
       orders at the lowest and highest code (``startup_order``); ``startup``
       ten mismatch samples (``startup_order_mismatch``).
   * - C3
     - The qvco bench fed the tail from an ideal 250 uA, and the tail followed
       the supply through its vdd/4 reference (5.28, 4.51 and 6.11 mA).
     - serious
     - Benches take bias from the bias block. The tail reference is a Brokaw
       bandgap divided to 0.3 V across an rppd resistor that tracks the
       emitter resistors, and the amplitude calibration absorbs the rest.
     - ``qvco_tail`` bench: tail current at each code and corner.
   * - C4
     - The 1 kOhm stoppers are the likely cause of the oscillator's
       -91 dBc/Hz at 1 MHz.
     - serious
     - Stoppers at 200 Ohm, once the mode is set by passives.
     - Noise budget at tt and ss_hot (model bench). The share of each
       device is not listed yet (pending ``noise_by_device``).
   * - C5
     - The tail enable in the emitter path dropped 28 to 33 mV of the 250 mV
       degeneration.
     - moderate
     - Graded tail cells switched at their bases, which also serve as the
       enable; no switch in the emitter path.
     - ``qvco_tail`` bench.
   * - C6
     - The tt transistor loop read 2.77 ps while its error still crossed
       zero, because the oscillator closed 4.5 MHz fast.
     - serious
     - Start within 1 MHz of the target, measured and printed, and a run
       sized past the undershoot's lobe.
     - Not built yet (pending ``loop_settled_start``).
   * - C7
     - The held-oscillator correction and the settling runs' exact 10 GHz
       start were not stated as bench presets.
     - moderate
     - Stated in the README's loop bench description.
     - README.
   * - C8
     - The ten transistor cycles at ss_hot and ff_cold started 15 to 27 MHz
       low, so lock_sign partly read the start offset.
     - serious
     - Start in lock, trimmed to within 1 MHz on the running transistor
       oscillator.
     - Not built yet (pending ``loop_corners_in_lock``).
   * - C9
     - The static offset row disagreed with the pump's own sweep and moved by
       about 2 ps with reltol.
     - serious
     - Bisection of the feedback phase to zero net pump charge in lock at
       vcp 0.35, 0.55 and 0.75 V with reltol 1e-4; the row holds the worst.
     - ``static_offset`` (pump bench): -3.61 ps at tt and +3.26 ps at ff_cold,
       -7.48 ps at ss_hot at vcp 0.35 V (missed, pending).
   * - C10
     - The spur was read on an unsettled tail at one vcp, and the gate bench
       drove the pre-buffer with ideal 0.5 V sines.
     - moderate
     - Spur on a settled lock at vcp 0.35, 0.55 and 0.75 V, the worst held.
       The gate bench drives the pre-buffer at 0.4 and 0.6 V a side, the
       ends of the amplitude that the calibration may leave on the tank,
       and holds the narrower pulse.
     - ``ref_spur``; ``park_pulse`` (gate bench, schematic, single runs:
       48.8, 47.95 and 49.3 % at tt, ss_hot and ff_cold).
   * - C11
     - A 0.3 us reference dropout late in a reach count was acted on before
       the restart request arrived, so cal_fail latched on 2013 counts for
       1266, or a short reach passed with a spoilt trim.
     - serious
     - A count with lor or an unacknowledged request in its window is void,
       in every state.
     - Not built yet; the logic's repairs (pending ``logic_repairs``).
   * - C12
     - The model's amplitude calibration ran on fixed constants, and no
       scenario checked amp_short.
     - serious
     - The model bench steps the tail code on the transistor oscillator and
       fits amplitude, tail current, detector thresholds and delay; a lock
       case fails on amp_short or amp_high.
     - Model bench ``lock_time_us`` and ``i_leads_q_pct``.
   * - C13
     - The lock-time figure left out the worst path.
     - moderate
     - Worst-path scenarios: three kicks, amplitude to the top code, the
       band-0 count, a reach check that steps down. The README's step table
       follows the RTL's cycles.
     - Model bench ``lock_time_us``.
   * - C14
     - Most lock points used oscillator gain extrapolated by an LC fit.
     - moderate
     - Gain measured at 0.35, 0.55 and 0.75 V in every band that can lock.
     - Model bench ``bandwidth_mhz`` and ``phase_margin_deg``.
   * - C15
     - The jitter budget was taken at one lock point.
     - moderate
     - Budget at the lock points of lowest and highest bandwidth.
     - Not built yet (pending ``noise_by_device``). The crossing check of the
       logic belongs with the logic's repairs.
   * - D1
     - A pure phase step undershoots by about 16 % in a lobe that peaks near
       cycle 40, so a 40-cycle run can read -14 to -28 ps.
     - serious
     - Run sized from the model's step response past the lobe's peak, with
       the model's residue printed for both signs.
     - Not built yet (pending ``loop_settled_start``).
   * - D2
     - The plan's own step budgets give 5.12 us for its worst path.
     - serious
     - 20-cycle coarse counts, 40-cycle reach counts, a short reach stepped
       straight to its neighbour's reach count.
     - The model's worst path reads 5.1 us at tt with the present sequencer,
       which recounts the lower band at mid before its reach count
       (``lock_time``, pending). The step itself is the logic's repair
       (pending ``logic_repairs``).
   * - D3
     - Regulation alone left 1.35 to 1.39 V of stress at ff_cold.
     - serious
     - Varactor gates at 0.66 and 0.6 of vdd behind 200 fF, bank nodes
       lifted 80 mV when on and held at 0.47 of vdd when off, switch gates
       held by 150 to 600 fF.
     - ``tank_stress`` at the calibrated code and one code above (qvco
       bench): 1.308 V at tt, 1.314 V at ss_hot, 1.326 V at ff_cold (missed,
       pending).
   * - D4
     - The tank moves 0.84 to 1.18 times between bands, so an amplitude
       calibrated before the band search can end at 0.39 V or 0.66 V a side.
     - serious
     - The amplitude step repeated on the chosen band after the reach check.
     - The qvco bench gives the calibrated code in bands 0, 4 and 7
       (``amplitude_calibrated``); the repeated step is the logic's repair
       (pending ``logic_repairs``).
   * - D5
     - 500 Ohm of tank is out of reach with the coil model.
     - moderate
     - Tank budgeted at about 450 Ohm at band 4 and 360 to 400 Ohm at band
       0; the top code sized for band 0 at ss_hot.
     - ``qvco_tank``; ``amplitude_calibrated`` (qvco bench).

Review of the corners
---------------------

The corners were reviewed by rerunning the whole sign-off on a clean clone,
by reading every oscillator, loop-bench, model and sequencer source, and by
small runs of the oscillator, the model closed at two times and the
sequencer's worst path. This table keeps the cases taken with the loop
benches, the model and the logic. The oscillator's and the pump's circuit
cases (E5, E7, E11, E12, E14, E15 and the circuit half of E8) belong with
the oscillator's next revision and stand on the pending list. Figures are
from the sign-off run of commit e6589d5 (schematic, clean clone) unless
the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The model's step comparison closed the model at ``quiet`` and the
       transistors at ``enable_delay``, so the model pumped two cycles
       that the transistors never got. Two identical models closed these
       two ways differ by 14.5 % of the step.
     - serious
     - The model closes at the deck's own enable time, from the measured
       start frequency with the local gain at the lock point, and drives
       the bench's trim.
     - ``model_agreement``: 4.59 % at tt (transistor run, sign-off run
       of f6cadf5; 4.64 % in that of e6589d5), 32.74 % at
       ss_hot on the ten cycles' 24.7 ps step (missed, pending), 19.92 % at
       ff_cold in the sign-off run of 6b1e2d2. A unit test reads
       15.7 % between a model closed at the enable time and one closed two
       cycles early.
   * - E2
     - Every loop bench drove trim 01, which the sequencer need not hold.
     - serious
     - Each loop bench reads the oscillator at the preset levels, takes
       the trim from its counts by the sequencer's rule
       (``benches/trim_rule.py``), drives it and prints it.
     - Loop bench: trim 1 at tt (counts 1284 and 1250), 3 at ss_hot
       (1274 and 1292), 0 at ff_cold (1294 and 1255). Spur bench: trim 1
       at tt (1286 and 1252). Neither reads the review's 38.9 counts at tt, because each
       counts its own settled oscillator (34 to 35 counts).
   * - E3
     - The tt run's start frequency was the held reading before the
       correction, which used the 0.45 to 0.6 V secant and left about
       1 MHz.
     - moderate
     - A second correction with the local gain, the start read over the 32
       cycles before the close and printed, and the bench fails beyond
       1 MHz. The linear model's residue beyond the run's end is printed
       for both signs.
     - Loop bench at tt in the sign-off run of f6cadf5: start +0.656 MHz,
       residue 13.69 and 10.56 ps for the two signs, lock 5.54 ps (+0.281
       MHz, 11.31 and 12.61 ps, 6.10 ps in that of e6589d5).
   * - E4
     - The ss_hot settling run was read on the slow tail of its undershoot,
       with the oscillator fitted by a secant and following vtune, from a
       120 ps start and trim 1.
     - serious
     - The settling oscillator is fitted on settled trim points around the
       lock point, follows the varactors' voltage through their gate feeds,
       drives the sequencer's trim, and runs until three 8-cycle windows
       agree within 1 ps. The ten transistor cycles start in lock, vtune
       trimmed on the running oscillator within 1 MHz, with a 25 ps step.
     - ``lock_corners`` at ss_hot: 22.53 ps after 76 cycles (missed,
       pending); -14.7 ps at cycle 239 in a longer single run. At ff_cold
       the run gave no figure (see the failures document); the repaired
       settling run alone read 3.57 ps. ``lock_start`` 122.5 ps at
       ss_hot, ``lock_sign`` 1 with vtune and the error read together.
   * - E6
     - The worst lock path read 4.96 us at one phase and 5.08 us over 32.
       The step down recounted the band below at mid, and the preset was
       released 2 cycles after its select.
     - serious
     - A short reach steps straight to the neighbour's held count, the
       amplitude step is repeated on the chosen band before the reach
       count, every preset select waits 8 cycles, and the worst path runs
       over 32 reference phases. The rail step and the acquisition time-out
       have scenarios of their own.
     - ``lock_time`` 4.39, 4.39 and 4.53 us at tt, ss_hot and ff_cold over
       32 phases; rail step 4.15, 4.12 and 5.03 us; time-out 5.12 us after
       the pump enable.
   * - E8
     - The noise budget sent each core device's low-frequency noise through
       the tail's pushing, and its core deck did not match the netlist.
     - serious
     - Each source's sensitivity is taken by an injection at its own node
       in a run of the running oscillator, the core deck is built from
       ``qvco_pair``, and the budget lists each device's share at the lock
       points of the lowest and highest bandwidth.
     - Budget at ss_hot (model bench, single run): -90.4 and -91.1 dBc/Hz
       at 1 MHz, 48 % from the tail reference amplifier's input pair;
       jitter 0.69 ps in the sign-off run. The circuit
       fixes are pending (``vco_phase_noise``).
   * - E9
     - The order deck's sine injections held their value before their
       delay, so the deck had no operating point at ff_cold and five model
       rows had no figure there.
     - serious
     - Injections exactly zero until they start, at the survey's measured
       frequency; a failure of this deck fails only the figure it feeds.
     - Model bench at ff_cold: lock_time, bandwidth, phase_margin, lor_flag
       and startup_sequence given. A unit test covers the failing deck.
   * - E10
     - ``startup_sequence`` could not fail, because the directed share was
       never fitted and a forced wrong start recovered by construction.
     - serious
     - The share and the recovery are fitted from transistor runs, and a
       forced wrong start is held through every retry when they show no
       recovery.
     - Share 1.000 from 27, 27 and 30 starts at tt, ss_hot and ff_cold,
       recovery 3 of 3 (model bench, single runs); startup_sequence 100 %
       at every corner. A unit test of an oscillator that never recovers
       reads 33 %.
   * - E13
     - Model constants were not listed, the band-step settling came from
       the injection's ring-down, the README's tt spur came from two vcp
       levels, and the logic bench ran on default parameters.
     - moderate
     - The band-step settling from a band step (17.25, 21.5 and 14.75 ns),
       the pump's output range from a ramp, the rest listed
       (``model_constants``), the spur read at all three vcp, the logic
       bench on the committed fitted tt set.
     - Model bench; spur bench (-77.05, -65.91 and -73.86 dBc at tt);
       logic bench.
   * - C11
     - A reference dropout late in a count was acted on before its restart
       request arrived.
     - serious
     - A loss, or an unacknowledged request, restarts the search in every
       state that holds or acts on a count, and ``cal_fail`` shows 14
       cycles after its count.
     - Logic bench cases lor_coarse, lor_reach_first, lor_reach_second,
       lor_reach_late and lor_cal_fail (42 cases, none failing).
   * - C15
     - The budget was taken at one lock point, and lor wired into clk_ref4
       without its synchroniser passed the logic bench.
     - moderate
     - The budget at the lowest and highest bandwidth; a structural check
       of every crossing on the elaborated netlist.
     - ``benches/logic_cdc.py`` in the logic bench: 18 crossings, none
       unsynchronised, and a unit test catches lor wired straight in. It
       also found the park request decoded from the state.
   * - D2
     - The worst path's own step budgets gave 5.12 us.
     - serious
     - 20-cycle coarse and 40-cycle reach counts, a short reach stepped
       straight to the neighbour's held count.
     - As E6.
   * - D4
     - An amplitude calibrated on band 4 can end at 0.39 or 0.66 V a side
       on another band.
     - serious
     - The amplitude step is repeated on the chosen band and on any band a
       reach step moves to, before its reach count.
     - Logic bench cases amplitude_band_low and amplitude_band_high.
   * - T1
     - The pump's mismatch and static offset rows named no trim; the pump
       bench drives trim 1 only.
     - moderate
     - The rows say trim 1 and what trims 2 and 3 exceed.
     - No bench; the pump bench runs trim 1 only.
