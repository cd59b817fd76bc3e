Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the
deck and corner that showed them, and all come from schematic simulation.

Loop gain 2 pi too high in the first filter sizing
--------------------------------------------------

The first filter (R1 1.35 kOhm, C1 186 pF, C2 4.8 pF, R3 12.8 kOhm, C3
0.6 pF) was sized with the phase detector's gain taken as Icp per radian.
The behavioural loop (``model/loop_model.sp``) and the linear analysis
(``model/loop_linear.py``) both gave a crossover of 0.82 MHz, 47.8 degrees
of margin and a closed-loop bandwidth of 1.23 MHz, against 4 to 10 MHz and
55 degrees. The gain is Icp/(2 pi) per radian. The fix keeps Icp at
110 uA and scales every resistor by 2 pi and every capacitor by 1/(2 pi):
R1 8.48 kOhm, C1 29.6 pF, C2 0.764 pF, R3 80.4 kOhm, C3 95 fF. The linear
analysis then gives 3.96 MHz crossover, 60.2 degrees and 6.72 MHz
closed-loop bandwidth at nominal gain.

Slow feedback edge at ss_hot
----------------------------

The TSPC divider's output buffer (3u/6u) gave a 77 ps fb rise time at
ss_hot (``benches/divider.sp``), and the bench's 10 to 90 % levels were
taken from a fixed 1.2 V. The buffer is now a 1.5u/3u pre-driver and a
5u/10u driver, and the levels come from the measured supply: 56.8 ps at
ss_hot, 41.7 ps at tt.

Output gate released a short pulse at ss_hot
--------------------------------------------

With the enable translated by a 2 um hv switch into a 16 kOhm rppd divider,
the enable ramp took about 150 ps, and the first released pulse was 37.8 %
of a period at ss_hot (``benches/gate.sp``, limit 40 %). A 6 um switch and a
500 uA last latch raised it, but a fine phase sweep still found 37.4 % when
the enable edge landed near a clock edge, because two latches resolved too
late. The gate now retimes through three latches at 500 uA each: 48.3 % at
ss_hot, the worst of every phase tried. The added latch took gate and buffer
to 4.23 mA per output, so the buffer was trimmed from 2 mA and 200 Ohm to
1.5 mA and 250 Ohm.

Gate duty cycle from an unequal stack
-------------------------------------

The gating AND had a deeper stack on the clock-high branch, which gave a
48.5 % output duty cycle. An always-on device in the low-clock branch evens
the stacks (49.2 % at tt).

Pump mismatch from a collapsing dummy node
------------------------------------------

In the first pump the replica amplifier was referenced to the dummy node,
and the dummy buffer (a one-unit tail) could not source the 110 uA that the
steering diverts into it when a switch is off. The dummy node collapsed and
the DC test showed 14 % mismatch (``benches/pump.sp``, tt). The replica is
now referenced to vcp.

Pump mismatch at the ends of the control window
-----------------------------------------------

At vcp 0.8 V and ss_hot the replica amplifier drove the NMOS mirror gate
(about 0.45 V) directly and starved its own input pair, giving 3 %. At vcp
0.3 V the NMOS cascode fell into triode, giving 1 to 1.5 %. The amplifier
now drives a PMOS unit into an NMOS diode, so its output sits near 0.6 V,
and the NMOS units are 8 um with a quarter-width cascode diode. Worst
mismatch over 0.3 to 0.8 V is now 0.19 % at tt, 0.26 % at ss_hot and
0.15 % at ff_cold.

Static offset of -42 ps
-----------------------

The first PFD took each complement from the flop's own Q_N, which switched
before the main output, so the pump's dummy switch opened before the main
switch closed. With the bench's reference driver also shared by three PFDs,
the static offset was -42 ps. Each complement is now taken from the
opposite flop output through one inverter, so it trails, and every switch
gate is driven by an inverter. The PMOS switch wells are tied to their
sources because body effect kept them barely on. The static offset is now
-2.9 ps at tt, +2.6 ps at ss_hot and -1.6 ps at ff_cold.

Lock window never open
----------------------

The lock sampler's first delay of 0.5 ns was shorter than the flop's clock
to output plus the reset pulse, so the sampled up or down was always high
and in_window never rose. The sampling clocks now pass two 4sd3 and one
4sd1 delay cells (about 0.8 ns at tt), and the reset path has one buffer
instead of two (reset pulse 0.42 ns at tt, 0.59 ns at ss_hot). The window
is 142 ps at tt, 188 ps at ss_hot and 113 ps at ff_cold.

Tail current copy off by 13 %
-----------------------------

An open-loop 9x NMOS copy of the pump sink set the HBT tail reference, and
the two sinks sat at different drain voltages, giving 282 uA against 250 uA.
The tail reference now has its own error amplifier.

Bias start-up of 30 ns
----------------------

From a supply ramp the bias took about 30 ns to bring vbt up (schematic,
bias alone, tt). The start-up pull-up (0.5/10 um) needed 8 ns to turn the
beta multiplier on through a 0.5/1 um kick device, and the two error
amplifiers slewed their 0.34 pF compensation nodes from 15 uA tails. In the
whole-loop run every nanosecond costs some 20 ms of CPU a time step, so the
start-up was made faster: a 0.5/1 um pull-up, a 2/0.5 um kick device and
60 uA amplifier tails. vbt now reaches 1.05 V about 17 ns after the supply
ramp.

Tail transistor running away
----------------------------

The first QVCO tail was one npn13G2 with Nx=24. In transient its
self-heating node diverged (NaN temperature) and the tail collapsed. The
tail is now six Nx=4 cells, each with its own emitter resistor.

First oscillator far above the band
-----------------------------------

The first cut ran at 13.5 to 20 GHz and beat between modes. The fixed tank
capacitor and the bank were resized, and the base coupling capacitor went
from 160 fF to 60 fF and then back up to 100 fF to restore start-up gain at
ss_hot.

Q-leading mode stable
---------------------

With a 140 Ohm base stopper both quadrature modes were stable: a forced
Q-leading start stayed Q-leading (``benches/qvco.sp``, tt). 330 Ohm was
still bistable, 660 Ohm was not. The stopper is 1 kOhm, whose lag with the
base capacitance leaves I leading Q as the only stable mode at tt. At
ff_cold the oscillator still ends with a wrong phase relation after the band
sweep (``i_leads_q = 0``), so the row ``startup_order`` stays open there.

Shared tail switch drop
-----------------------

The tail enable switch (6 Ohm) carries the whole 6 mA, and its 36 mV drop
comes out of every tail cell's 250 mV degeneration, so the tail runs at
4.8 mA. It is kept for this cut, and the tail budget was read from the
bench (``qvco_tail_ma``).

Oscillator frequency drifts after the tail turns on
---------------------------------------------------

In the loop calibration run (tt) the tank frequency kept rising for some
20 ns after the tail turned on, by 12 MHz in the first nanosecond and still
3 MHz/ns ten nanoseconds later, with the amplitude creeping up alongside.
The HBT thermal time constant of the kit model is about 5 ns, and the
varactor gate feed (20 kOhm with about 200 fF) adds 4 ns. A loop closed
straight after start-up would have to track that drift. The loop bench now
holds the pump off for 14 ns after the tail turns on, calibrates at the same
time after release, and starts the reference only then.

Loop run over its time budget
-----------------------------

The whole transistor deck costs about 28 ms of CPU a 2 ps time step at tt
(the 10 GHz blocks alone 10 ms, the oscillator and bias alone 5 ms), because
the phase detector's kit cells, the pump and the TSPC divider add some 350
PSP transistors that are evaluated at every step. The plan's target of
5 ms a step, and so 30 minutes a corner, is missed. The bench keeps its
runs short instead: the bias start-up was made faster, the band and preset
voltage are calibrated on the 10 GHz blocks alone, and the run closes the
loop for 24 reference cycles from a 120 ps start, which the linear model
settles in 14 to 18 at the measured oscillator gain. The loop bench is
allowed 110 minutes a corner. A sign-off run with 36 cycles and a 60 minute
limit timed out at tt.

Pump bench operating point at ss_hot
------------------------------------

After the bias start-up change (stronger start-up kick and 60 uA error
amplifier tails), the pump bench's DC sweep no longer converges at ss_hot:
ngspice stops at vcp 0.3 V on the bias cascode HBT (``benches/pump.sp``,
sign-off run). At ff_cold the bench's transient operating point had not
converged when its run ended. The pump rows are therefore printed at tt only
(0.20 % mismatch, -6.6 ps static offset) and stay open at the corners. The
whole-loop bench is not affected, because it starts from a supply ramp and
not from an operating point.

Reference never started at ss_hot
---------------------------------

The loop bench placed the first reference edge from the last two fb edges
before the pump was enabled. At ss_hot the dividers started late, only one
fb edge fell in the window, the measured period was zero and the reference
source was never altered, so the run ended with no reference edge
(sign-off run, ss_hot). The bench now takes the fb edge before the last
one, and falls back to the nominal 3.2 ns period when there is none.

Filter preset lost at the start of the loop run
-----------------------------------------------

The first whole-loop run set .ic on the filter's own nodes only. A kit MIM
capacitor is a 55 mOhm resistor in front of the capacitance, so with uic the
capacitances started at zero and vtune fell from 0.59 V to 0.33 V, the
oscillator ran 2.4 % slow and the loop slipped cycles (worst error 663 ps,
tt). The bench now presets every MIM capacitor's inner node and holds vtune
through 10 Ohm on its test point until the loop closes.

Loop not locked after 24 cycles
-------------------------------

From the calibrated preset (band 4, 0.565 V) the tt loop run starts at
110 ps and ends at 979 ps worst with a -740 ps mean and vtune at 0.755 V
(``benches/loop_run.py`` main run, schematic). At ss_hot it peaks at 173 ps
and is still falling at 118 ps after 24 cycles. The cause is not found yet.
The suspects are the preset's accuracy against the whole deck's oscillator
(vbt loading and the post-release drift) and the oscillator gain of about
1.5 GHz/V against the 0.9 GHz/V the filter was sized for. No fix yet; the
lock rows stay open.
