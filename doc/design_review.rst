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
     - Logic bench (not built yet, pending). See also R2.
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
     - Logic and model (not built yet, pending).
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
     - ``in_window`` in the PFD and ``vtune_mon`` are built. The logic
       cases are pending.
   * - 9
     - With no reference at reset release the tail stays off and lor never
       rises.
     - serious
     - Tail on at reset release, lor set by reset and every kick.
     - Logic (not built yet, pending).
   * - 10
     - Logic frozen with the gate enabled reopens the outputs on a slow clock
       when the reference returns.
     - serious
     - Park latch in the feedback domain.
     - Logic and model (not built yet, pending). See R3.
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
     - Loop bench ``run_minutes``. The whole deck costs about 28 ms a time
       step, so the 30 minute target is missed (see the failures); the bench
       is allowed an hour a corner.
   * - R1
     - A kick on the I tank alone excites both modes equally, so the mode
       with the higher growth rate wins and retries repeat it.
     - fatal
     - The coupling phase of the transformer selects the I-leading mode.
     - qvco bench: a decaying Q-leading injection is applied and released,
       and ``i_leads_q`` reads the order after it. Met at tt and ss_hot, open
       at ff_cold. No mismatch run yet.
   * - R2
     - The reach check accepts a band that locks at or past the loss-of-lock
       threshold.
     - serious
     - Reach check at 0.35 V and 0.75 V, one count beyond the target.
     - Logic (not built yet, pending).
   * - R3
     - After a short reference loss the outputs stay parked with locked high.
     - serious
     - Synchronise lor into the reference domain, where it clears locked and
       restarts acquisition.
     - Logic (not built yet, pending).
