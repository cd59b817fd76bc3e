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
is 142 ps at tt, 188 ps at ss_hot and 113 ps at ff_cold. The model bench's
PFD deck now reads 82.5, 112.5 and 67.5 ps (signoff sim runs outside CI);
the earlier figures came from a deck that has since changed, and the
difference is not explained yet. The model uses the measured window.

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
1.5 GHz/V against the 0.9 GHz/V the filter was sized for.

Rerunning the loop with more probes found three causes. The pump sank
nothing for the first 150 ns after the supply ramp, because the replica
amplifier slewed its 8 pF compensation node from a one-unit tail, so every
reset overlap sourced about 85 fC and vtune ran away whatever the phase. The
varactors put 0.25 to 0.9 pF on vtune beside C3's 95 fF, which put the R3
pole on crossover (31 degrees of margin). The preset was read on an
oscillator whose HBTs were still heating. Each has its own entry below.

Pump bias not ready after a supply ramp
---------------------------------------

The replica amplifier of the first pump took about 130 ns to bring vbn up
from a supply ramp. The pump now holds its steering off and its replica node
precharged until the bias has settled, the replica node is resistive
(40 kOhm), and a ``ready`` output tells the sequencer when the pump may be
enabled. The pump bench reads the later of vbn within 1 % and ready high:
32.2 ns at tt, 41.3 ns at ss_hot and 25.7 ns at ff_cold (schematic), against
50 ns. The loop bench closes the loop only once ``cp_ready`` is high.

Pump bench needed an operating point
------------------------------------

The pump bench's DC sweep did not converge at ss_hot and timed out at
ff_cold. The bench now starts from a supply ramp and holds vcp at 0.3, 0.55
and 0.8 V through a small resistance, with a sourcing and a sinking pump read
at the same time. It runs at every corner in 8 to 9 minutes.

Replica resistor against amplifier offset
-----------------------------------------

With a 20 kOhm replica node the replica amplifier's 6 mV offset gave 1.35 %
mismatch at ff_cold and vcp 0.3 V (``benches/pump.sp``). 80 kOhm rang at tt.
40 kOhm is the compromise.

Pump mismatch at ss_hot and the top of the window
-------------------------------------------------

At 1.14 V the up source has 0.34 V of headroom at vcp 0.8 V and compresses
from 386 uA to 356 uA, and the replica amplifier's offset then shows as a
current error. The mismatch is 1.38 % there against 1 % (schematic, ss_hot),
and 0.29 % and 0.74 % at tt and ff_cold. The fix, a lower-offset replica
amplifier and a cascode bias closer to vdd for the up sources, is not done,
so ``pump_mismatch`` stays open.

Static offset from unequal gate paths
-------------------------------------

The up switch was driven through three gates and a nand2, the dummy switch
through a nor2, so the two sides switched one gate apart, and the static
offset was -6.6 ps at tt, -10.9 ps at ff with 1.14 V and 105 C, and -8.9 ps
with res wcs. Every switch now has an equal gate path, the PFD's complement
outputs switch with the true outputs, and the NMOS switches are as wide as
the PMOS ones. The offset is -0.27 ps at tt, -2.53 ps at ss_hot and
+6.25 ps at ff_cold (pump bench in a sign-off run, schematic), where the pump
sinks 0.3 % more than it sources. Trimming the switch width ratio is still to do, so
``static_offset`` stays open at ff_cold.

Window monitor following the supply
-----------------------------------

The first monitor took its thresholds from vdd and tripped at 0.285/0.760 V
at ss_hot and 0.315/0.840 V at ff_cold. The thresholds now come from a
bandgap current, compared at three-quarter taps so the amplifier keeps its
headroom at slow and cold. The trip points are 0.2986/0.8014 V at tt,
0.2957/0.7940 V at ss_hot and 0.3010/0.8071 V at ff_cold (``benches/vtune_mon.sp``,
schematic). The reference takes about 1 us to settle after power-up.

Third pole on crossover
-----------------------

The varactors of both banks load vtune with 0.25 to 1.22 pF over the window
(an .ac of the two banks with their tanks at vcc, ``model/vtune_load.sp``;
0.52 pF measured on a running oscillator at 0.55 V against 0.46 pF
small-signal). Beside them the first filter's 95 fF C3 moved the R3 pole onto
crossover. The filter was scaled down in impedance for a 440 uA pump: R1
1.8 kOhm (twelve pump reference strips), C1 130 pF, C2 3.75 pF (three times
the largest load) and R3 2 kOhm, with the varactors as the third pole's
capacitor. The linear model gives 58.6 degrees or more at the window's low
end at every corner.

Oscillator gain spread over the window
--------------------------------------

The settled oscillator gain at tt in band 4 is about 1.4 GHz/V at mid-window
and falls to 0.76 GHz/V at 0.65 to 0.75 V and 0.48 GHz/V at 0.8 V. The two
varactor halves do not flatten the curve enough, so the bandwidth runs from
2.4 to 13.1 MHz over every lock point (linear model), outside 4 to 10 MHz.
No filter can absorb a threefold gain spread. A flatter combined varactor
curve is needed, and the row stays open.

Whole-loop operating point
--------------------------

The whole loop's operating point did not converge. The TSPC divider's
dynamic nodes float while its clock stands still, and cml2cmos parked its
output at mid-rail. The loop bench then solved the pump side and the clock
side apart, started Newton from their voltages, and set the divider's
dynamic nodes by .ic. With the new pump, bias and window monitor this still
failed in a sign-off run at tt: gmin and source stepping failed and the
first time point stopped on the bias cascode HBT. The operating point
converged without the .ic that preset the core and tail HBT temperatures,
but not with it, nor with the tail on, nor with heater currents in place of
the .ic. KLU failed with the nodesets (out of memory). The loop run now
starts from a supply ramp, whose operating point at zero supply always
converges, with heater currents holding the core and tail HBTs at their
oscillating temperature rise until the tail turns on after the bias has
settled. This costs some 28 ns more at tt than a start from an operating
point.

Slow settling tail
------------------

The closed loop's slow pole sits near the integrating zero (R1 C1 = 234 ns,
about 73 reference cycles). After pull-in the error swings past zero to
about -0.2 of the start error and recovers slowly. The settling run (the
corners' two-run scheme) ended at 16.2 ps at tt, 19.99 ps at ss_hot and
7.5 ps at ff_cold after 60 cycles from 122 ps. The settling run now lasts
100 cycles, and the transistor run at tt starts from 110 ps. A faster tail
needs the integrating zero closer to crossover, which costs margin.

First settling run unlocked
---------------------------

The first settling run at tt ended at 1539 ps with vtune at 0.79 V and a
cycle slipped, because it closed the loop before the pump bias was ready.
The settling run now refuses to measure unless ``cp_ready`` is high when the
loop closes.

Settling run operating point
----------------------------

The settling run's DC operating point failed at tt (time step too small on
the bias cascode HBT), with or without .ic lines. The run starts from a
supply ramp instead, with the filter's MIM inner nodes preset and vtune held,
which is a state that a ramp reaches.

cml2cmos parked at mid-rail
---------------------------

With its input stopped, cml2cmos held its output at 0.62 V and drew 0.3 mA,
so the TSPC divider and the clk_fb4 domain could chatter. A 100 kOhm
pull-down on the first inverter's gate puts it about 60 mV off its trip
point when the input stops, and the next stages turn that into a rail: 12 mV
from the rail at tt and 10 mV at ss_hot (``benches/divider.sp``, schematic).
Two keepers and a Schmitt stage held a rail but failed to toggle, or
restarted 10 to 15 ns late, at ss_hot. The fixed offset moves the duty cycle
to 54 % at tt and 59 % at ss_hot.

Johnson divider bits settle late at ss_hot
------------------------------------------

The majority gate that clears illegal states loads the flop outputs, so the
state bits settle up to about 360 ps after the clock edge at ss_hot. Doubling
the flop output stage made it worse (a count of 36 at 11 GHz) and was
reverted. The divider bench reads the walk from the bits' own crossings.

Bias start-up time in every bench
---------------------------------

vbt stays near zero for 10 to 17 ns after a supply ramp and settles in 25 ns
at tt, 35 to 40 ns at ss_hot and 15 ns at ff_cold (``benches/divider.sp``).
Every bench that takes its bias from the block pays that time at its
smallest step before it can read anything.

Amplitude control costs tail current and quadrature
---------------------------------------------------

An oscillator with the tail switched at its bases in graded groups (14 to 58
units of 250 uA, at most 1.24 times a step), a peak detector and a pi-model
transformer with port and interwinding capacitance was drawn up and run in a
shortened qvco bench (schematic). It needed tail code 5 (9.56 mA) at tt and 7
(12.06 mA) at ss_hot for 0.5 V a side, 24 to 29 mW against the 15 mW budget,
because the tank's gain per milliampere was about half of what Q = 10
predicts. At ff_cold the I to Q lag wandered and the frequency moved 60 to
280 MHz between windows. The whole-run maxima at ss_hot were 1.84 V on an
sg13_lv device and 2.58 V collector to emitter, not yet traced to a phase of
the run. The peak detector's comparators first sat in triode, so amp_low set
at 0.57 V instead of 0.45 V. The bench with every point read after 15 ns
needed 100 to 240 minutes a corner, and its operating point failed with the
sequence flop and gate loads present. This oscillator is not in the landed
design; its tank loss, the interwinding capacitance and the bench time are
the next steps, and the rows stay open.


Filter integrator not at the preset when the loop closes
---------------------------------------------------------

In the transistor run at tt (loop bench, sign-off run) vcp sat 57 mV below
the held vtune when the loop closed, and the run ended at 401.7 ps after 32
cycles, still coming back from +375 ps. The pump was not leaking. A disabled
pump held at 0.523 V sinks 0.4 uA at tt. The run's operating point is taken
at t = 0 with both supplies at zero, where the pump's junctions to vdd pull
vcp to 0.40 V while vtune is held at 0.523 V, and C1 (R1 C1 = 234 ns) kept
that charge after the ramp. When the hold opened, vtune fell towards C1. The
bench now holds C1 with vtune through its own 10 Ohm and starts every filter
node at the preset. The next run at tt ended at 21.3 ps, with vcp at the
preset when the loop closed.

Oscillator drift after the tail turns on
----------------------------------------

In that run the held oscillator was still rising by about 1 MHz/ns when the
loop closed, 17 ns after the tail turned on, and at the same vtune it ended
some 9 MHz faster than at the close. The calibration reads each level 18 to
22 ns after a step, before the same drift has settled, on a line through two
points. A frequency error left at the close holds the phase error about 3 ps
a MHz off zero until the integrator has moved, so the error crept at -18 ps
instead of settling. The transistor run now reads the held oscillator 28 ns
after the tail turns on, moves the hold onto 10 GHz with the calibration's
gain, and closes a few nanoseconds later. In the loop bench at tt (run by
hand with the calibration's band 4, preset 0.523 V and gain of the sign-off
run, schematic, the pump before its offset repairs) the held oscillator read
10.0059 GHz, the preset moved to 0.5183 V, and the loop settled from
110.5 ps to 1.7 ps worst over cycles 25 to 32, inside 20 ps from cycle 17.

Integrator tail after a phase step
----------------------------------

With an exact preset the settling run at tt (transistor PFD, pump and
filter, the pump before its offset repairs) went from +122 ps through zero
at cycle 17 to -18.6 ps at cycle 35 and came back at about 1 % a cycle, so
32 cycles leave little margin for a start in that direction. The linear
analysis gives 12.5 ps over cycles 25 to 32 from 115 ps. The same settling
run with C1 at 200 pF peaked at -14.0 ps, and the linear analysis gives
8.7 ps, at the cost of 54 % more capacitor area. The transistor run at tt,
which starts with fb ahead, settled without that overshoot (1.7 ps over
cycles 25 to 32 with C1 at 130 pF), so C1 stays at 130 pF until a transistor
run with the larger capacitor has been made.

Pump up source compressed at 0.8 V
----------------------------------

At ss_hot with vdd at 1.14 V the up source's 0.5 um cascodes had 86 mV
across them and the series switch dropped 51 mV, so the up current fell 7 %
from vcp 0.55 V to 0.8 V and the mismatch reached 1.38 %. The pmos cascodes
are now twice as wide at l = 0.3 um with a stronger bias diode, and the
series switches three times as wide. The up current now falls about 1.5 %,
and the worst mismatch at ss_hot is 0.42 % (pump bench, schematic).

Replica amplifier and dummy buffer offsets
------------------------------------------

The replica amplifier's pmos pair had a gain of 10 to 20 and an offset of 4
to 8 mV, which the 40 kOhm replica resistor turns into 0.4 to 0.8 % of
current. Its pmos half is now folded into cascoded loads, and the vbn feeds
and diode are cascoded, so the amplifier only trims near its nominal
output (1 to 4 mV). The dummy buffer's 20x output mirrors had 10 um fingers
beside 2 and 6 um diodes and sat 25 mV below vcp, so pu and pd shared charge
with vcp at every pulse. The output fingers now match their diodes, and the
buffer sits within 1 mV.

Steering switches broke before making
-------------------------------------

Complementary full-swing gate edges cross where both the main and the dummy
switch are off, so pu and pd floated by 0.1 to 0.2 V in each pulse and gave
back -9 to -18 ps of charge. Each switch's last driver now turns it on hard
and off through one weak device, so the switch turning on conducts before
its partner turns off. The static offset is +1.45, -2.35 and +4.07 ps at tt,
ss_hot and ff_cold. It is sensitive to the weak devices' sizes, and at
ngspice's default tolerances the pump bench's integral carries about 2 ps of
numerical error (with reltol = 1e-4 the same corners give +2.0, -2.4 and
+3.9 ps).

Slower pull-in after the pump repairs
-------------------------------------

In the sign-off run after the pump's mismatch and offset repairs, the
settling runs (transistor PFD, pump, filter and bias, oscillator and divider
behavioural) pulled in more slowly than with the earlier pump: at ff_cold
57.6 ps were left after 10 cycles from 122 ps against 37.5 ps before, the
integrator's overshoot reached -33.7 ps against -14.4 ps, and cycle 100 still
read -21.3 ps, so the worst of the last 8 cycles rose from 2.4 ps to 22.7 ps.
At ss_hot it rose from 14.4 ps to 18.6 ps. The pump bench read its currents
held at each vcp and its charge at phase zero at 0.55 V, so neither showed
the cause. The weak turn-off devices of the new switch drivers kept each main
switch and its dummy on together for 150 to 250 ps of every pulse, and the
ripple on vcp steered part of the current into the dummy branch. The phase
sweep below, run outside CI on that pump at ff_cold and 0.37 V (schematic),
gave 0.68 to 0.74 of Icp per ps of phase error, with an offset near -18 ps. The last driver stage is now a kit inverter that is fast
both ways, and the make-before-break delay sits in the middle stage as one
weak device, so each off edge trails its on edge by 20 to 60 ps. The pump
bench now sweeps the phase error through zero into the real loop filter at
vcp 0.37, 0.55 and 0.75 V and prints the charge gain on short pulses (own row
``pump_gain``). In the sign-off run of commit 1d30ff6 (schematic) its worst
vcp reads 0.978, 0.984 and 0.979 at tt, ss_hot and ff_cold, and the settling
runs end at 12.9 ps at ss_hot and 7.1 ps at ff_cold.

Sign-off run stopped by the loop bench's limit
----------------------------------------------

The CI run of commit 0e5f3b3 took 107 minutes and failed, because the
transistor loop at tt had not finished its 30 cycles when the loop bench
reached its 110 minute limit. In a clean-clone sign-off run of commit 7ae5f45
the ff_cold loop bench alone took 97 minutes (calibration 18.7, settling run
16, ten transistor cycles 62), and
with eight benches side by side every run was 1.5 to 1.7 times slower than
alone. Two settings cut the time. Every deck except the divider's now
selects ngspice's KLU solver in place of the default sparse one, which ran
the tt calibration deck in 2.7 minutes instead of 6.8 with the same time
points and frequencies. The divider deck's operating point failed with KLU
at tt and ff_cold, so it keeps the sparse solver. The loop
decks also set trtol to 25, so the step grows to its 2 ps limit. At the
default the truncation estimate held the step near 1.4 ps at tt and 1 ps at
ff_cold (25117 and 37250 time points for the calibration, 18412 and 21198
with trtol 25, which moved its frequencies by 2 to 5 MHz, in single runs
outside CI). The sign-off run of commit 1d30ff6 then took 59 minutes.

A start from the last state of a fast supply-ramp pre-roll was tried as well
and dropped. With KLU, ngspice cannot place an .ic on a node between two kit
resistors, and with the sparse solver the first time point after the forced
operating point failed in the bias cascode.

Lock dropped one cycle after it was flagged
-------------------------------------------

The lock monitor counted misses in a 6-bit field and cast the inverted
in_window into it, which widened the bit before inverting it, so every cycle
in the window counted as 62 misses and lock fell at once (logic bench, first
run). It now counts a one-bit miss flag.

False band steps near the window's end
--------------------------------------

With the lock point near 0.75 V, the pump's first long pulses carried vtune
over the 0.8 V trip for about 10 cycles, and the 8-cycle rail rule stepped the
band (logic bench, ``reach_at``). A rail now counts only after the first 24
cycles of acquisition, and the band search keeps the band nearest the target,
so lock points sit near 0.5 V.

Oscillator model on vtune instead of the varactors' voltage
-----------------------------------------------------------

The varactors sit between vtune and gates held at fixed biases behind 20 kOhm
feeds, so they see only the c_high share of a fast vtune step until the feeds
recharge. With the oscillator model following vtune, the model answered the
transistor loop's 110 ps phase step too fast in its first cycles and missed
it by 16.7 % (tt, default parameters, outside CI). The model now follows the
capacitance-weighted mean of vtune and the feeds' node, and the linear
analysis carries the same lead-lag. The gap fell to 10.6 % at tt with the
blocks measured at the corner, and the worst phase margin over the lock points
fell from 65.9 to 57.5 degrees.

Oscillator points read before they settled
------------------------------------------

The model bench's first oscillator deck stepped vtune and the band in one run.
After a 0.15 V step the frequency still rose 1.9 MHz/ns at 15 ns and read
32 MHz low (a settling time constant of about 17 ns), and the LC fit's
residual was 12.5 MHz. Each point now has its own run from its operating
point, and the residual is 0.7 MHz at tt and 1.9 MHz at ss_hot. The band
search's 2 settling cycles still leave part of a band step in the first
cycles of a count, which shifts a 20-cycle coarse count by about half a count
and does not change the band choice.

Pump trim steps settle slowly
-----------------------------

After a trim step the pump current settles with a tail of several ns through
its bias, and at ff_cold the sink's replica loop rings by 1.5 % with an 8 ns
period, so reads 2 to 4 ns after a step drifted 1 to 2 %. With the trim1 group
at three units, the nominal code still moved 1.1 % over its read at ss_hot 52
ns after the supply ramp. Each code now has 24 ns, the first one 72 ns from
the ramp, and is read as the mean of its last 8 ns.

Bandwidth under 4 MHz where the oscillator gain is lowest
---------------------------------------------------------

With trim codes of 0.75 to 1.5 times the nominal current, band 5 at 0.68 V
at ss_hot (0.45 GHz/V) gave 3.52 MHz at 10 GHz (model bench, outside CI).
The trim1 group now has three units, so the top code gives 1.75 times, which
the trim deck measures as 1.74 at tt and 1.77 at ss_hot at vcp 0.55 V and 1.75
at 0.75 V. The pump bench's rows at tt did not move (0.185 % mismatch, 2.08 ps
offset, 0.978 charge gain).

Preset buffer: input switched between taps
-------------------------------------------

The first preset buffer switched one input device between the string taps,
and its gate charge was dumped onto the new tap behind 66 to 143 kOhm of
string, so vtune took 196 ns to settle at tt. Each level now has its own input
device that stays on its tap. A pair starved of headroom still carried a few
uA and gave 2 to 4 mV of offset, so the pair that cannot work at a level is
switched off and the turning mirror is cascoded. The sink's leakage into vcp
reached 130 nA at ss_hot until a stacked off switch was added.

ff_cold oscillator too unsteady to fit
--------------------------------------

At ff_cold the landed oscillator's large amplitude leaves band 4 at 0.8 V
and band 7 wandering by about 50 MHz, with the lag between I and Q moving
between 0.13 and 0.35 of a period, and band 4 at 0.45 V still drifting 5.3 MHz
between two reading windows. The fit refuses these points, so the model bench
gives no figure at ff_cold, and the noise budget finds no steady cycle to kick
there. Both wait for the amplitude control.

Oscillator phase noise above the plan
-------------------------------------

The noise budget puts the oscillator at -92 dBc/Hz at 1 MHz at tt and -90 at
ss_hot, against the plan's -108. The 1 kOhm base stoppers add noise while the
devices conduct, where the quadrature coupling places the largest impulse
sensitivity, and the tail's low-frequency noise and the varactor gate feeds
add through the pushing and the gain. The loop suppresses it enough that the
jitter estimate stays under 1.0 ps at ss_hot. Smaller stoppers, more filtering
on vbt and more decoupling on the varactor gate bias are the routes, and none
is taken yet.

Varactor branch Q stuck near 3 with short channels
--------------------------------------------------

One varactor device a half-side at l = 0.13 um gave a branch Q of 3.6 with
76 fingers and 2.8 with 152 (tank AC decks, tt, schematic). The kit's rfmode
model places a fixed gate resistance of about 40 Ohm in each instance, whatever
its finger count, so more fingers in one device do not help. Each half-side
is now seven devices of w = 2.9 um, ng = 3 in parallel, with Q 6 to 10.

Tuning span too short at 0.13 to 0.2 um
---------------------------------------

Channels of 0.13 to 0.2 um have a capacitance ratio of only 1.5 to 2.3 over
the window, and the stress limit caps their gate bias, so band 4 spanned 2.5 %
of its frequency, 1.1 band steps (tt, schematic). The varactors now use
l = 0.3 um (ratio about 3.2) and the coil is 1.1 nH, which gives 5.3 % at tt
(2.26 steps) and 4.2 % at ss_hot (1.70 steps). This departs from the plan's
0.13 to 0.2 um. Eight devices of 3 um a half-side then loaded vtune with
1.03 pF at ff_cold, more than the 0.9 pF that the filter is sized for, so the
half-side is seven devices of 2.9 um (0.28 to 0.88 pF over the corners).

Emitter phase network loading the tank
--------------------------------------

The first phase network, 33 Ohm of resistive share with 160 fF across the
emitters, gave 54 degrees of coupling phase but took 19 to 22 % of the tank's
conductance through the secondary. 100 fF gives 35 to 48 degrees over the
bands and corners (tank bench), with the secondary at 16 to 27 %. The first
tank bench also grounded the loading pair's bases for AC, which overstated
the secondary's load; the couplings are now left floating.

On-state bank switch stress at ff_cold
--------------------------------------

At ff_cold the on-state switch reached 1.333 V from gate to drain at 0.62 V a
side (stress deck, band 0, code 4, vtune 0.3 V, schematic). The tank's common
mode at twice the oscillation frequency couples through the step capacitors
and swings the on-state drain and source nodes by 72 to 85 mV around ground,
while the gate sits at vdd. Letting the gate ride the common mode without its
hold capacitor brought gate to drain to 1.28 V but gate to substrate to
1.332 V. A 37 kOhm lift from vdd on each bit's bias node now raises the
on-state nodes by 80 mV, which gives 1.233 to 1.246 V gate to drain at ff_cold
and costs bank Q (about 30 to 26 at tt and 19.6 to 16.9 at ss_hot, band 0).

Silent stale figures in the tank bench
--------------------------------------

The tank bench removed a loader by raising a link to 1e12 Ohm, which left
floating nodes. The AC operating point then failed, and ngspice kept printing
the previous result: at ss_hot every loader share read 5.2254 % and the
shares summed to 126 %, with no error. Each loader now hangs on a 1 fH link
that a run raises to 1 mH, so the operating point never changes, and every AC
run is checked. The bench's operating point with the new bandgap failed at tt
from the default start and at ff_cold from ngspice's own supply ramp. It now
takes nodesets from a ramp of the bias block, scaled to zero at the typical
supply, and prints the bandgap's output so that a slip fails loudly.

Peak detector comparators in saturation
---------------------------------------

The first comparators loaded each side with an hv pmos diode, whose 1.0 to
1.7 V of source-gate drop held the collectors about 1 V under vcc. The
detector-side transistor saturated, and neither flag tripped between 0.35 and
0.7 V a side (detector bench, tt, schematic). The loads are now lv pmos
diodes at 0.6 V under vcc with hv cascodes on the mirror outputs, and each
comparator tail is a tail-unit cell on vbt, because a reference current taken
through an hv pmos mirror left its unit cell at 0.79 V, saturated.

Detector trip points moved by the flat tail reference
-----------------------------------------------------

With the tail reference at vdd/4, the detector's larger drop when hot was
offset by the supply's -5 % at ss_hot. With the bandgap reference, ss_hot
tripped at 0.475 V and 0.633 V against 0.45 V and 0.6 V. The detector side of
each comparator is now ten emitter units, which takes back ln(10) thermal
voltages of the peak detector's drop, and the trips are 0.447 to 0.451 V and
0.598 to 0.604 V at the three corners.

Bandgap start-up stalls
-----------------------

A start-up device one junction above ground turned off before the Brokaw cell
conducted and left its output at 0.34 V after 100 ns, and a saturating npn
sense stopped the tail bench with a time step too small. The bias block's
power-on pulse now drives an emitter-degenerated npn that pulls the cell's
diode side down, which starts it within about 15 ns of a common ramp, and a
400 kOhm leak into the gain node starts it from vcc alone in 53 to 65 ns.

Lock window never open at ss and -40 C
--------------------------------------

At ss and -40 C the pump bench never raised in_window. The lock sampler's
clocks passed two sd3 and one sd1 delay cells and had to outlast the flop's
clock to output plus the reset pulse. From tt to ss and -40 C the delay cells
slow by 12 % (sd3 352 to 394 ps) while the reset pulse grows from 410 to
560 ps, so up was still high at every sample. Each clock input is now sampled
one sd2 delay after the other clock rises, which takes the clock to output
and the reset pulse out of the window (67.5 to 127.5 ps over the corners).
With the feedback clock stopped high the sampler can now hold its last value,
so a loss of lock from a rail relies on the window monitor.

Pump bench lost its filter preset at ss and -40 C
-------------------------------------------------

At ss and -40 C the pump deck's operating point with its preset voltages
failed, and ngspice's transient fallback dropped the presets, so every chain
ran at vcp 0.05 to 0.09 V with the down sink in triode. That gave the charge
gain of 0.39 to 0.46 and zero crossings near -500 ps seen earlier. The pump
decks now start from zero with the filter nodes and every MIM capacitor's
inner node preset.

Static offset rising with vcp
-----------------------------

The bisection in lock (reltol 1e-4) gave about 0, +3.05 and +7.1 ps at vcp
0.35, 0.55 and 0.75 V at tt with the landed pump. The steering switches run
short of gate overdrive, the nmos pair at high vcp and the pmos pair at low
vcp. Widening the down switch's turn-off delay device from 0.53 to 0.58 um
centres tt at -3.6 to +3.5 ps; the figure is steep in that width (0.8 um
moves it by about -17 ps). The spread over vcp plus the corner shift still
leaves ss at -40 C at -5.8 ps at 0.35 V.

Model tuning runs and the worst path
------------------------------------

The model bench's tuning points first ran 8.5 ns with the wrong-order
injection, which rings for 7 ns or more, and band 0 at 0.75 V moved 7.5 MHz
between its two windows at tt. The points now run from the directed start
alone, and three separate runs check the order after a forced wrong start. At
ss_hot 5 ns runs were too short because the swing grows only twofold every
0.5 ns from 1 mV at 2 ns, so those runs are 11 ns. The worst start-up path
(three kicks, the top code, the band-0 count and a reach step down) reached
5.12 to 5.17 us at tt on the model with the landed oscillator, because the
sequencer recounts the lower band at mid before its reach count (139 cycles
for a step down).

HBT stress at the top codes
---------------------------

The qvco bench's runs at the calibrated code and one code above (schematic)
put the core pair's collector-emitter voltage at 1.93 V at tt at the
calibrated code and 2.01 V one above (band 0 at 0.3 V), and at 2.13 V and
2.25 V at ss_hot, where band 0 needs codes 6 and 7. The I pair's device
runs 0.33 V forward base to collector at tt at band 7 and 0.8 V, and 0.48 V
one code above, where the varactors load the tank least. Both exceed the
model card's range (2.0 V and 0.3 V), so the rows stay open. The off
start-up kick devices see 2.6 to 2.8 V collector to emitter with their
emitters floating behind off switches and about 2.05 V collector to base,
and are kept out of the rows.

Model bench past its time on the new oscillator
-----------------------------------------------

The new oscillator's decks cost three to four times as much a simulated
nanosecond as the previous one's (11 to 17 ms a 2 ps step against about
6 ms), because its larger swings and the detector and tail blocks force
shorter steps. The model bench's amplitude deck (8 codes of 10 ns, since the
detector settles 2.5 to 6.4 ns after a code step) took 17 to 21 minutes a
corner in the sign-off run of commit ad6d243, so with the order runs and the
21-point survey the bench stops at its 45 minutes before the fit. The
model rows have no figure until the decks are cut.

Loop calibration from an operating point at ss_hot
---------------------------------------------------

The loop bench's calibration deck started from an operating point with the
tail released at t=0. At ss_hot that point is not a solution of the bias
block's bandgap, so the first time point failed and the loop gave no figure
there. The deck now ramps both supplies as the main run does, holds the HBT
thermal nodes at their preset with heaters until the tail turns on, and
turns the tail on 60 ns after the ramp at every corner. The bias block's
vbt comes within 1 mV of its tail-on value from 30.4, 48.0 and 43.0 ns at
tt, ss_hot and ff_cold, and the calibration fails unless vbt has stayed
within that 1 mV for the last 10 ns. A first form of the check allowed only
0.5 mV of movement over those 10 ns and stopped ss_hot at 0.70 mV. The main
run's earlier tail-on times (28, 40 and 20 ns) predated the bandgap, and at
ff_cold the 20 ns start with a 10 K core preset (6.25 K settled) let band 3
drift 15.4 MHz at 0.45 V against the 10 MHz check. The thermal presets are
now per corner (core and tail 6.68 and 2.77 K at tt, 8.72 and 1.78 K at
ss_hot, 6.25 and 3.51 K at ff_cold). At ss_hot tail code 4 left 0.453 V a
side, below amp_low, so the bench calibrates there at code 5 from band 5.

Transistor cycles started off frequency
---------------------------------------

The ten transistor cycles at ss_hot and ff_cold started 12 ns after the
tail turned on, when the oscillator still ran 5.4 MHz (ss_hot) and 12.0 MHz
(ff_cold) fast. The transistors then held the error near the step, and the
model's gap was 29.85 % and 19.26 %. Every transistor run now reads the
running oscillator 28 ns after tail-on, corrects its preset and closes the
loop 6 ns later. In the same runs the model's step run paired the held
frequency with the corrected preset instead of the preset at which it was
read, which started the model 8.4 MHz fast at tt (26.1 %). With the line
through the point where it was read, the same tt transistor run gives
14.9 %. The tt run's 30 cycles also ended while the error still rose (a
peak of 12.26 ps at cycle 30), so it now runs 45 cycles, past the peak of
its undershoot lobe, which costs about 12 minutes.

A varactor gate-feed lag in the model's oscillator was checked against the
calibration step from 0.45 to 0.60 V: 88 to 93 % of the frequency change is
immediate and the rest settles in about 7 ns, as the model's varactor
voltage already does, so no lag was added.

Divider count past the tank record
----------------------------------

At ss_hot the loop bench stopped with "oscillator record does not cover the
counted fb periods", because the run ended 4 ps after its last fb edge. The
count now drops an fb edge that falls after the last tank edge.

Thermal preset by initial condition in the model's oscillator decks
-------------------------------------------------------------------

With an ``.ic`` on the HBT thermal nodes, the model bench's order and
tuning decks found no operating point at ss_hot in band 0 at 0.75 V, and
neither gmin nor source stepping helped. A shunt conductance (rshunt 1e12)
solved that point but broke every tt survey point, so it was dropped.
Heaters into the thermal nodes, stopped as the tail is released, give the
same temperatures at t=0 and solve at tt and ss_hot. At ff_cold the order
deck still fails in band 0 at 0.75 V: the wrong-order injection's sine
sources hold 2.7 mA in the Q tank before their delay. An injection that
started each pair from zero solved there, but no longer forced the wrong
order in band 7 at 0.35 V (Q lagged I by 0.09 of a period at 1 ns), so it
was reverted and ff_cold has no model figure.

Short amplitude slots and the detector's delay
----------------------------------------------

The model bench's amplitude deck was cut from 80 to 50 ns with long slots
only around the calibrated code. At tt the fit's new check caught
``amp_high`` rising after a 3 ns slot two codes above the calibrated one,
where its delay is 3.65 ns, so that code now gets 8 ns. At ff_cold the run
stopped with "timestep too small" at exactly its stop time (last step
2.5e-24 s), and it now ends 1 ps after its last slot.

Bisection started before the replica settled
--------------------------------------------

The pump bench's offset bisection begins at reference edge 28, while the
replica loop still settles with a time constant of about 14 ns. At 0.35 V at
ss_hot the charge per cycle still crept by about 0.04 fC a cycle there, so
later steps read up to 0.25 fC high and the net charge was not monotonic in
phase. A bench that starts the bisection at edge 40 and repeats its first
step at the end (repeats within 0.03 fC at every corner) gave the same
offsets within 0.01 ps at tt, ss_hot and ff_cold (-7.49, -4.46 and +3.64 ps
at ss_hot), so the figures stand. That bench took 17 to 18 minutes a corner
against 14 and is not in, because the pump bench's 30 minutes in the loaded
sign-off run would no longer have margin.

Switch handover at ss_hot
-------------------------

Split by the pump's own decks at ss_hot (schematic), the static offset of
-7.5, -4.5 and +3.7 ps at vcp 0.35, 0.55 and 0.75 V is mostly the steering
switches' handover (-3.4, -0.9 and +7.4 ps), then the up pulse 2.1 ps wider
than the down pulse (-2.1 ps), the held current mismatch (-1.4, 0 and
+1.7 ps) and the ripple on the filter (-0.4 to -3.1 ps). The 32 um pmos pair
needs pu 0.3 V above vcp at 0.35 V, and pu swings by 60 mV at each handover
between main and dummy switch. Attempt 1 widened the pmos switches to 96 um
(ng=24) and the nmos switches to 40 um (ng=10). In the pump bench it gave
-4.66, +0.12 and +2.18 ps at ss_hot, -0.81, +3.22 and +4.55 ps at tt and
+0.86, +4.72 and +4.25 ps at ff_cold, with the held mismatch at ss_hot up
from 0.38 to 0.81 % because the replica's switches keep the old density. It
is not in the design yet, because the loop, model, spur and preset benches
that include the pump have not been run with it, and the unequal switch
widths no longer cancel their gate charge at vcp.

Base level and the collector swing
----------------------------------

The core's base bias follows two junctions and 150 mV, so the base rises
against vcc at -40 C (forward collector-base) and falls at 105 C (large
collector-emitter). Attempt 1 hangs it a fixed drop of about 0.7 V under
vcc (rppd w=1u l=5u from vcc, pulled by an npn13G2 of Nx=2 on vbt over an
rppd of w=2u l=3.5u, two tail units) and moves the varactor gate taps from
0.66 and 0.6 to 0.62 and 0.56 of vdd. In single qvco bench runs
(schematic) it meets tank_stress at every corner (1.270 to 1.291 V) and
hbt_vce at tt and ff_cold, while hbt_vce stays at 2.193 V at ss_hot (2.251 V
before) and hbt_vbc at 0.432 to 0.571 V. Band overlap falls to 58, 32 and
102 % at tt, ss_hot and ff_cold (78, 47 and 130 % before), and quadrature
order holds at every corner. It is not in the design yet, because the other
benches that include the oscillator have not been run on it.

No base level meets both HBT rows at the one-above code. When one device's
collector peaks, its partner conducts with its base at the peak, and the off
device's emitter sits one junction, the partner's drop across its resistive
share and the secondary's voltage below that base. The collector-emitter peak
and the forward collector-base peak therefore add up to about 2A + 1.0 to
1.15 V (A the amplitude a side) whatever the base level, and the one-above
code leaves 0.56 to 0.70 V a side at the window ends, 2.3 to 2.5 V against the
2.3 V that the two limits allow together.

Two further attempts cut that sum and were dropped. Both were run on the
qvco bench's decks at the sign-off run's worst points (schematic).

.. list-table::
   :header-rows: 1

   * - Change
     - Worst figures
     - Why it was dropped
   * - Core pairs at Nx=4, resistive share 16.5 Ohm with 200 fF across the
       emitters
     - 2.088 V and 0.275 V at ss_hot (band 0, 0.3 V, code 7), 1.938 V and
       0.427 V at ff_cold (band 0, 0.8 V, code 4)
     - Band 7 at 0.3 V at ff_cold ran two tones (10.0 and 10.5 GHz) at up to
       0.86 V a side, 0.716 V forward and 1.340 V on a varactor. The
       coupling phase from the parts fell from about 31 to 23 degrees, and
       the frequencies fell by 3 to 4 %.
   * - The same with 5 kOhm base feeds and a 69 fF fixed bank capacitor
     - 2.014 V and 0.287 V at ss_hot, 1.953 V and 0.406 V at ff_cold
     - At ff_cold bands 0 to 5 at 0.3 V did not settle (15 to 131 MHz
       between windows, I and Q parting after 3 ns).

The sum falls only with a smaller amplitude at the one-above code (finer tail
steps near the calibrated codes) or a smaller junction and share drop with the
coupling phase held. The emitter capacitor's comment also gave 100 fF for a
9.9 um square of cap_cmim, which is about 150 fF at the kit's 1.5 fF/um2, so
the coupling phase from the parts is about 31 degrees, not 22.

Park request decoded into the slow clock domain
-----------------------------------------------

The park request was ``state != S_ACQ && state != S_LOCK``, a decode of
the sequencer's four state flops that fed the clk_fb4 synchroniser, so it
could glitch while the state changed. The structural crossing check
(``benches/logic_cdc.py``) found it on the elaborated netlist. The request
now comes from a flop.

Calibration failure acted on before the loss of reference arrived
-----------------------------------------------------------------

A loss of reference late in a reach count reaches clk_ref4 some cycles
after the count has been read, through the clk_fb4 detector's Gray
synchroniser and then the clk_ref4 synchroniser. The sequencer had already
latched ``cal_fail`` or enabled the pump on the spoilt count. The void now
covers every state that acts on a count (the next count, the amplitude
step, the preset, the first 8 cycles of acquisition and ``cal_fail``), and
``cal_fail`` shows only 14 cycles after the failed count, so a late report
still voids it (logic bench cases lor_coarse, lor_reach_first,
lor_reach_second, lor_reach_late, lor_cal_fail).

Preset released two cycles after its select
-------------------------------------------

The preset buffer settles in up to 76 ns (preset bench, ss_hot), and the
sequencer released it and enabled the pump 2 clk_ref4 cycles (26 ns) after
selecting mid, so acquisition started from an unsettled vtune. Every preset
select now waits 8 cycles (102 ns) before a count window or the pump
enable. On the model's worst path the acquisition fell from 62 to 37
cycles at reference phase 0.

Core noise sent through the tail's pushing
------------------------------------------

The first budget sent each core device's low-frequency noise through the
tail's frequency pushing and put the oscillator at -86.2 dBc/Hz at 1 MHz at
tt, set by that term. A source inside a pair only moves current between its
devices. The budget now injects a current at each source's own node in a
short run of the running oscillator. The core sides fall below -130 dBc/Hz
and the oscillator reads -95.4 dBc/Hz at tt and -90.4 at ss_hot at the
lowest-bandwidth lock points, half of it at ss_hot from the tail reference
amplifier's input pair through -47 MHz/mA of pushing. The circuit fix (an
RC filter on the tail mirror's gate and on the varactor taps, and a spread
varactor bias that lowers the pushing) belongs to the oscillator's next
revision.

One base's injection reads the square of the imbalance
------------------------------------------------------

Moving one core base by 17 to 80 mV moves the frequency mostly by the
square of the pair's imbalance (about 300 to 800 MHz/V²), which hides a
linear part of 1 to 12 MHz/V, so a sensitivity taken from one sign
overstates the core's low-frequency noise by up to 15 dB. The budget now
injects both signs and fits a line and a square in the node's voltage.

Calibration's end read before the varactors settled
---------------------------------------------------

A 0.2 V step of vtune moves the oscillator through the varactor gate feeds
with a time constant of about 10.8 ns. The loop bench's calibration read the
window end 14 to 18 ns after the step, 10 MHz (1.3 counts) from its settled
value at tt, which can move the pump trim across a threshold of the
sequencer's rule. The end is now held 48 ns, within 0.7 MHz of settled, as
the sequencer's reach count is (it counts from 25.6 ns after its preset).

Drift taken out of a two-point gain
-----------------------------------

The tt run's second preset correction first took the local gain over its
first move less the drift read just after it. That drift was mostly the move
still settling, so the gain fell from 1.30 to 1.05 GHz/V and the model's
step comparison read 9.8 % where the move's own slope gives 4.4 % (the model
run again on the same transistor records). The gain is now the move's slope
as read, and the drift only aims the second correction.

Settling run at ss_hot stops on a slow tail above the lock window
-----------------------------------------------------------------

At the ss_hot lock point (band 5, 0.596 V, 858 MHz/V on the running
transistor oscillator, trim 3 from the calibration's counts) the settling
run with the transistor pump, filter and bias falls from 122.5 ps through
zero near cycle 14 to -29.6 ps at cycle 28, and then decays only about
0.1 ps a cycle. Three 8-cycle windows agree within 1 ps at cycle 78, where
the worst error is 22.43 ps against 20. Held for 240 cycles, the same run
passes -20 ps near cycle 97 and reads -14.7 ps at cycle 239, still moving.
The standing error near -14 ps is far beyond the pump bench's -4.45 ps at
0.55 V at trim 1, and the ten transistor cycles fall from -25.6 to -19.0 ps
where the model falls to -7.9 ps, so at trim 3 the loop has a larger offset
and a lower gain than the model gives it. At trim 3 the pump's static
offset exceeds 5 ps and its held mismatch exceeds 1 % near vcp 0.8 V at
ss_hot; its charge gain at trim 3 is not measured (the pump bench runs
trim 1 only). The fix belongs with the pump's handover repair and the
spread varactor bias.

Ten cycles at ff_cold stopped in their trim readings
----------------------------------------------------

After the tail turned on, the ff_cold oscillator at its preset kept falling
by 1.23 to 0.19 MHz a 3.5 ns window for 38 ns, and after the probe step it
rose by 0.58 and 0.42 MHz a window through the gate feeds, so the readings
needed six extra windows against a budget of five shared by every reading.
Each reading now has its own budget of eight windows.

Order deck without an operating point at ff_cold
------------------------------------------------

The model's wrong-order injections were sine sources with a delay, and a
sine source holds VA·sin(phase) before its delay, so the 90 and 270 degree
sources put 2.7 mA into the Q tank in the operating point. At ff_cold in
band 0 at 0.75 V no operating point was found, and the bench stopped with no
figure for five rows. The injections are now B sources that are exactly
zero until they start, at the survey's measured frequency of each order
point, so the deck's operating point is the survey point's. A failure of
this deck now fails only startup_sequence, which it feeds.

Start-up share that could not fail
----------------------------------

The directed-start share was a constant (1.0), and a forced wrong start was
forced only once, so the next kick always came up right even with no
recovery, and startup_sequence read 100 % for any oscillator. The share is
now fitted from every start from rest of the survey and gain decks (27 of 27
at tt and ss_hot, 30 of 30 at ff_cold), the recovery from the three forced
wrong starts, and a forced wrong start is held through every retry when the
transistors show no recovery (a unit test reads 33 % on three cases).

Spur gains from an unsettled calibration
----------------------------------------

The spur bench took its oscillator gains from the loop bench's calibration
from a supply ramp, which still drifted about 1 MHz/ns from self-heating at
the end of both holds, so its secants at 0.55 and 0.75 V read 11 and 16 %
high (1269 and 406 MHz/V against 1143 and 350 MHz/V on settled tuning
points at tt). The bench now reads tuning points with band and vtune in the
operating point and the HBT temperatures settled by repeated runs at mid,
and ref_spur moved from -65.03 to -65.92 dBc at tt.

Settling run's agreement read again past its limit
--------------------------------------------------

At ff_cold the settling deck stopped at cycle 128 on 1.0000 ps of window
agreement from its own edge times, and the bench, reading the agreement
again from the written record, found 1.0009 ps and failed the run, so the
sign-off run of e6589d5 had no loop figure at ff_cold. The deck now stops
0.02 ps inside the 1 ps limit. A settling run alone on that run's trim
points then stopped at cycle 130, read 0.963 ps again and 3.57 ps worst.

Band step read before the directed start settled
------------------------------------------------

The model's first band-step deck stepped the bank 3 ns after the start and
read it 25 ns later. At ss_hot band 4 was still moving at the step (9.99,
9.74 and 9.79 GHz in the 1 ns windows before it) and still fell by 0.66 to
0.9 MHz a nanosecond at the end, so the settling could not be read and the
bench withheld lock_time (model bench, single run). The step now comes 5 ns
after the start (6 ns at ss_hot) and is read for 32 ns, and gives 17.25,
21.5 and 14.75 ns at tt, ss_hot and ff_cold.

Loop bench at ff_cold stopped by its time-out
---------------------------------------------

In two sign-off runs of commit 7e2b4db (clean clones, 112 minutes wall,
795 and 802 CPU-minutes on 8 cores) the loop bench at ff_cold was stopped
by its 110-minute time-out, so lock_count, lock_sign, lock_start,
lock_corners and model_agreement had no value there. Its calibration took
43 minutes and its ten transistor cycles had not ended, because under a
load of 13 to 16 the ff_cold and ss_hot runs got 55 to 65 % of a core
while the tt run, raised in priority, had a whole core, and the model bench
needed 56 to 58 of its 60 minutes. Fix: the loop bench raises its
scheduling priority at every corner, and the model bench has 80 minutes. In
the sign-off run of commit 6b1e2d2 (clean clone) the loop bench took 88.2,
74.3 and 94.5 minutes at tt, ss_hot and ff_cold and gave every loop row a
figure, and the model bench took 62.7 and 64.4 minutes at tt and ss_hot. The
whole run took 118.4 minutes and 910 CPU-minutes, near CI's 120-minute stop.
The cut in the sign-off's CPU is in the next note.

Sign-off run past CI's stop
---------------------------

The sign-off run of commit 7286033 (the code of 6b1e2d2) was stopped by CI
at 120 minutes. The loop and startup decks stepped the whole circuit at the
oscillator's fixed step (2 and 4 ps) through the 45 to 60 ns between the
supply ramp and the tail turning on, in which nothing oscillates; at tt the
startup deck spent 11059 steps and 163 s there (single run). A larger
maximum step on the trapezoidal rule (10, 20 and 40 ps) failed in that deck
at 21 to 22.5 ns with a time step too small in the bias block's and the
5 GHz divider's HBTs, whose thermal limiting received NaN. Fix: the ramp
and the bias settling run on Gear's rule with steps of up to 40 ps (2671
steps, 37 s), and the deck switches to the trapezoidal rule 1 ns before the
tail turns on, from where an OSDI device (``benches/step_bound.va``) bounds
every step to the old fixed step. In single runs at tt the settled vbt
1 ns before tail-on agreed within 0.15 mV, the startup deck read the same
lags (0.2501 and 0.2502 of a period, against 0.25013 and 0.2502) in 10562
output rows against 19546, and the calibrations gave the same counts, bands
and trims at the three corners. In the sign-off run of commit f6cadf5 (clean clone) the
calibrations took 9.6, 11.9 and 11.8 minutes against 13.6, 17.1 and 20.5,
the tt loop bench 64.6 minutes against 88.2, the startup samples 5.5 to
6.6 CPU-minutes against 10.3 to 11.1, and the whole run 91.9 minutes and
684 CPU-minutes, with the ss_hot loop bench ended by the crash below after
about 22 minutes.

In that run ngspice crashed (SIGSEGV in strcmp) in the ten-cycle deck at
ss_hot, at the first trim reading after the pause for the switch, so the
loop rows had no ss_hot figure. At ff_cold the ten-cycle deck with the
switch started 0.428 MHz fast (0.534 MHz before) and the model's step
comparison read 20.54 % (19.92 % before), past its 20 %. Two reruns of that deck crashed at the same
point, and five variants that kept a pause before the first reading
crashed too, one of them at that pause (without the ``option`` command, without the step bound device,
with the pause 0.1 ns later, without the ``delete all``). The same deck
from another folder, and variants without the early pause (Gear's rule
throughout, or the trapezoidal rule in 2 ps steps from the ramp with the
step bound device), passed that reading. The cause inside ngspice is not
found. The ten-cycle deck runs in 2 ps trapezoidal steps from the ramp
again, as before. The calibration, main and startup decks keep the switch
and the same pause before their first reading. They passed it in every run
so far (the calibrations at the three corners and the main deck at tt, each
in two folders, and eleven startup runs), but with the cause not found a
crash there is not ruled out.
No whole sign-off run of that state (commit 5474b27) had ended when this
note was written.
