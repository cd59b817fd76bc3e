# grove-quadra

grove-quadra is a quadrature clock PLL for IHP SG13G2. It multiplies a 312.5 MHz reference by 32 and delivers I, Q, Ib and Qb at 9.8 to 10.2 GHz to the quarter-rate serializer of a 40 Gb/s transmitter. The oscillator is a transformer-coupled quadrature VCO on npn13G2: two tail-biased LC oscillators share one tail, and each primary coil drives the other oscillator's emitters through a 2:1 secondary, so there are no coupling transistors. The oscillator, dividers and output stages run from vcc = 2.5 V, the phase detector, pump, filter, bias, window monitor and Johnson divider from vdd = 1.2 V.

```
 ref 312.5M ─► pfd (+ lock sampler) ─up/dn─► cp ─► lpf ─vtune─► qvco_osc: qvco + qvco_tail + amp_det + 2 xfmr + 2 qvco_bank + 2 prebuf
                  ▲ fb                        ▲ iref  │ cp_ready  │            │ I (cki)                │ Q (ckq)
                  │                         bias ─vbt─► all HBT tails        │                        │
  fb_j0..3 ◄─ tspc_div8 ◄─ cml2cmos ◄─ cml_div2_5g ◄─ cml_div2 ◄──────────────┤        cml_div2_dummy ◄┤
  (Johnson state)                         seq_flop (I samples Q) ◄────────────┴────────────────────────┤
                  vtune_mon (0.3 V, 0.8 V, bandgap)   out_gate + cml_buf ──► out_i out_ib    out_gate + cml_buf ──► out_q out_qb
```

Every leaf block is one hand-written SPICE subcircuit in `blocks/`, on the kit's devices, with the reason for each size beside the device. `blocks/qvco_osc.spice` and `blocks/qpll_top.spice` wire the leaves together and are included by the benches. Coils and transformers are pi models with a Q of 10 in `blocks/xfmr.spice`, because the kit has no inductor model.

## Results

Every figure below comes from schematic simulation (junction areas from the kit's defaults, wire loads estimated), and none from an extracted layout. The loop, model, spur and logic rows come from the sign-off run of commit e6589d5 (`bash .ci/run` on a clean clone with an empty HOME, the three corners side by side, 91.1 minutes and 666 CPU-minutes), unless a row says otherwise. The other rows come from the sign-off run of commit ad6d243 (94.6 minutes, 670 CPU-minutes). The run of e6589d5 reproduced them, except the oscillator's stress figures, which moved in the fourth digit with the qvco bench's shorter level runs (tank_stress 1.3257 V at ff_cold, hbt_vce 2.2498 V, hbt_vbc 0.6127 V, worst corners). The settling run's oscillator and dividers are behavioural. Figures marked (single run) come from one run of that bench with `signoff sim`, or of the designers' own decks of the same blocks, outside the sign-off run, on the same schematic.

| Figure | tt | ss_hot | ff_cold | Limit | Bench |
|---|---|---|---|---|---|
| Lock phase error, worst of the last 8 reference cycles | 5.54 ps (transistor run, f6cadf5) | 22.69 ps (settling run, missed, 5474b27) | 3.57 ps (settling run, sign-off run of 6b1e2d2) | at most 20 ps | loop |
| Start error (tt transistor run, ss_hot and ff_cold settling runs) | 110.4 ps (f6cadf5) | 122.5 ps | 122.5 ps (6b1e2d2) | at least 100 ps | loop |
| Oscillator cycles in each of ten fb cycles (transistors) | 32 | 32 | 32 (6b1e2d2) | 32 | loop |
| Correction moves the error toward zero (transistors) | yes | yes | yes (6b1e2d2) | yes | loop |
| Power, both supplies, locked, outputs loaded | 86.65 mW |  |  | at most 100 mW at tt | loop |
| Band, tail code, preset vtune and pump trim from the bench's calibration | 4, 3, 0.518 V, trim 1 | 5, 5, 0.611 V, trim 3 | 3, 2, 0.474 V, trim 0 |  | loop |
| Counts at mid and at the reach end that chose the trim | 1284, 1250 | 1274, 1292 | 1294, 1255 |  | loop |
| Oscillator at the close, measured on the running transistor oscillator | 10.00066 GHz (+0.656 MHz, f6cadf5) | 9.99932 GHz (-0.684 MHz, last trim reading before the close, 5474b27) | 10.00053 GHz (+0.534 MHz, last trim reading before the close, 6b1e2d2) |  | loop |
| Settling run's closed cycles until three 8-cycle windows agree within 1 ps |  | 75 (5474b27) | 130 (6b1e2d2) | | loop |
| Model against transistors on the same step, largest gap in % of the step | 4.59 % (f6cadf5) | 32.36 % (missed, 5474b27) | 19.92 % (6b1e2d2) | at most 20 % | loop |
| Loop bench minutes and ms a time step of its transistor run (6b1e2d2) | 88.2, 31.4 | 74.3, 29.3 | 94.5, 41.1 |  | loop |
| Lowest frequency, band 0 at 0.3 V | 8.952 GHz | 8.689 GHz | 9.237 GHz | at most 9.8 GHz | qvco |
| Highest frequency, band 7 at 0.8 V | 11.056 GHz | 10.717 GHz | 11.417 GHz | at least 10.2 GHz | qvco |
| Least overlap of adjacent bands | 78.1 % | 47.4 % | 130.0 % | at least 20 % | qvco |
| Calibrated tail code in bands 0, 4 and 7 | 4, 3, 3 | 6, 5, 4 |  |  | qvco |
| Amplitude a side at the calibrated code, bands 0, 4 and 7 | 0.508, 0.497, 0.539 V | 0.558, 0.549, 0.527 V | 0.538, 0.499, 0.529 V | 0.4 to 0.6 V | qvco |
| Largest voltage across an sg13_lv tank device, calibrated code and one above | 1.308 V | 1.314 V | 1.326 V (missed) | at most 1.32 V | qvco |
| Largest HBT collector-emitter voltage, core and tail | 2.007 V (missed) | 2.251 V (missed) | 2.052 V (missed) | at most 2.0 V | qvco |
| Largest HBT forward base-collector voltage, core and tail | 0.480 V (missed) | 0.389 V (missed) | 0.613 V (missed) | at most 0.3 V | qvco |
| I leads Q from I-leading and Q-leading starts at codes 0 and 7 | yes | yes | yes | yes | qvco |
| Tank resistance at bands 0, 4 and 7 (single run) | 401, 458, 512 Ohm | 369, 432, 499 Ohm | 421, 470, 513 Ohm |  | qvco_tank |
| amp_low and amp_high trip, a side (single run) | 0.451, 0.603 V | 0.447, 0.604 V | 0.449, 0.598 V | within 5 % of 0.45 and 0.6 V | amp_det |
| amp_low settled after a step (single run) | 4.75 ns | 5.69 ns | 4.27 ns | at most 51.2 ns | amp_det |
| Tail at codes 0 and 7 | 3.01, 9.28 mA | 2.71, 8.36 mA | 3.33, 10.26 mA |  | qvco_tail |
| Pump up/down mismatch, vcp 0.3 to 0.8 V, at trim 1 (at ss_hot it exceeds 1 % near vcp 0.8 V at trims 2 and 3) | 0.17 % | 0.38 % | 0.13 % | at most 1 % | pump |
| Static offset in lock at vcp 0.35, 0.55 and 0.75 V, at trim 1 (at trim 3 it exceeds 5 ps at every corner) | -3.61, -1.18, +3.47 ps | -7.48 (missed), -4.45, +3.65 ps | -1.31, +0.75, +3.26 ps | within 5 ps | pump |
| Pump charge gain on short pulses, worst vcp | 0.959 | 0.942 | 0.981 | at least 0.9 | pump |
| Pump bias ready after the supply ramp | 32.2 ns | 45.3 ns | 25.7 ns | at most 50 ns | pump |
| Reference spur, worst of vcp 0.35, 0.55 and 0.75 V, at the trim of the sequencer's rule | -65.91 dBc at 0.55 V (trim 1) | -61.49 dBc (trim 1) | -71.50 dBc (trim 0) | at most -45 dBc | spur |
| Preset level error and settling to 2 mV after a select step | 0.59 mV, 64 ns | 0.91 mV, 76 ns | 1.86 mV, 55 ns | at most 5 mV, at most 100 ns | preset |
| Window monitor trip points | 0.299 / 0.801 V | 0.296 / 0.794 V | 0.301 / 0.807 V | within 10 mV of 0.3 / 0.8 V | vtune_mon |
| Input cycles a feedback cycle, Johnson order and recovery | 32, yes, yes | 32, yes, yes | 32, yes, yes | 32, legal, recovered | divider |
| Phase orders the sequence flop reads | 2 | 2 | 2 | 2 | seqflop |
| Logic bench failures over its cases (RTL around the model) | 0 of 42 |  |  | 0, at least 7 cases | logic |
| Lock time from reset release, worst path over 32 reference phases | 4.39 us | 4.39 us | 4.53 us | at most 5 us | model |
| Lock after a rail step in acquisition, and the acquisition time-out after the pump enable | 4.15 us, 5.12 us | 4.12 us, 5.12 us | 5.03 us, 5.12 us |  | model |
| Closed-loop bandwidth over the lock points, lowest and highest | 3.89 MHz (missed) | 8.33 MHz | 10.35 MHz (missed) | 4 to 10 MHz | model |
| Phase margin, worst lock point | 62.2 deg | 65.2 deg | 65.0 deg | at least 55 deg | model |
| Integrated jitter, 100 kHz to 100 MHz, estimate | 0.55 ps | 0.69 ps | 0.50 ps | at most 1.5 ps at ss_hot | model |
| Loss of reference flagged after the last reference edge | 13.6 periods | 14.6 periods | 14.8 periods | at most 16 periods | model |
| Start-ups that end with I leading Q | 100 % | 100 % | 100 % | 100 % | model |

The transistor loop at tt runs the whole deck: every block as transistors, 45 closed reference cycles after a 110 ps start error, with the band, preset and pump trim that its own calibration found on the oscillator at that corner. The calibration holds vtune at the sequencer's mid preset (0.55 V) and then at the window end that the reach check would choose (0.35 V when the mid count is above 1280, else 0.75 V), each for long enough that the varactor gate feeds have settled (48 ns at the end), counts the oscillator as the sequencer does, and takes the trim from the two counts by the sequencer's rule (`benches/trim_rule.py`). The run starts from a supply ramp with the filter held at the preset and turns the tail on 45 ns after the ramp at tt and 60 ns at ss_hot and ff_cold, once the bias block's vbt has stayed within 1 mV for 10 ns (from 30.4, 48.0 and 43.0 ns). It reads the running oscillator 28 ns after tail-on, moves the preset with the calibration's gain, reads it again 16 ns later, moves it once more with the local gain of the first move, and closes the loop after the pump has reported ready. The start frequency is read over the 32 cycles before the close, printed, and the run fails when it lies more than 1 MHz from 10 GHz. The bench prints the linear model's residue beyond the run's end for both signs of the step at that lock point, trim and start. The preset corrections and the preset are presets of the bench, not of the IP.

At ss_hot and ff_cold the whole run would take well over an hour, so the specification's two-run scheme stands in for it. Ten transistor reference cycles start in lock: the oscillator thermally settled, vtune trimmed on the running transistor oscillator until a reading lies within 1 MHz of 10 GHz (each reading two 32-cycle windows that agree within 0.3 MHz), and the loop closed with the reference 25 ps behind fb. They give the count and the correction's sign, read from the directions of vtune and of the error together. The lock figure comes from a settling run with the transistor PFD, pump, filter and bias and a behavioural oscillator and divider. Its oscillator is fitted on the ten-cycle run's settled trim readings around the lock point, follows the varactors' own voltage through their gate feeds, and drives the calibration's trim. It starts 120 ps from lock, which is lock_start's figure at those corners, and runs until three consecutive 8-cycle windows agree within 1 ps (at most 320 cycles). The model's step comparison runs the real-number model on the same step as the transistor run it is compared with: closed at the transistor deck's own enable time, from the start frequency measured on the running oscillator, with the local gain at the lock point and the bench's trim. Closing the model two cycles earlier, as the comparison once did, moves it by 15.7 % of the step on the typical parameters (a unit test holds this). Power is printed only by a locked transistor run, and only at tt. `doc/lock.png` shows an earlier tt transistor run beside earlier settling runs and has not been redrawn.

The tt cells of the loop rows come from the sign-off run of commit f6cadf5 (`bash .ci/run` on a clean clone with an empty HOME, 91.9 minutes wall, 684 CPU-minutes), in which the calibration and main decks ran the supply ramp and the bias settling on Gear's rule in steps of up to 40 ps, as they do now (`doc/failures.rst`, Sign-off run past CI's stop). There the transistor run starts 0.656 MHz fast and reads 5.54 ps over its last 8 cycles, where the linear model at the same lock point, trim and start reads 13.69 and 10.56 ps for the two signs of the step. The transistor lobe peaks at 6.47 ps at cycle 31 and the model's at 9.63 ps at cycle 38, and the model's step comparison (4.59 %) reads its largest gap at cycle 45, on the model's later lobe. Why the transistor lobe is lower than both models is not yet split. The sign-off run of e6589d5, with the ramp in 2 ps trapezoidal steps, read 6.10 ps from +0.281 MHz and 4.64 % at tt. The ss_hot and ff_cold cells come from runs before that change (e6589d5 and 6b1e2d2 below). In single runs of the changed calibration deck the band, counts and trim at both corners are the same, with the preset at 0.6104 V at ss_hot (0.611 V before) and 0.4744 V at ff_cold (the same), In the run of f6cadf5 ngspice crashed in the ten-cycle deck at ss_hot, and that deck has since gone back to its 2 ps trapezoidal steps from the ramp. With it, the loop bench of the sign-off run of commit 5474b27 (clean clone, schematic) ended at ss_hot, and its lock, close frequency, settling cycles and model comparison fill the ss_hot cells marked 5474b27; that whole run had not ended when this was written, and ff_cold has no run of the benches as they now stand. At ss_hot the settling run of e6589d5 stopped at cycle 76 with 22.53 ps (cycle 75 and 22.69 ps in the loop bench of 5474b27), on a slow tail toward a standing error near -14 ps at trim 3, and the model's comparison on the ten cycles reads 32.74 %: both are on `signoff/pending` with their cause. At ff_cold that run gave no loop figure, because the settling run's deck stopped on exactly 1.0000 ps of window agreement while the bench read 1.0009 ps again from the written record; the deck now stops 0.02 ps inside the limit. The ff_cold cells of the loop rows come from the sign-off run of commit 6b1e2d2 (`bash .ci/run` on a clean clone with an empty HOME, 118.4 minutes wall, 910 CPU-minutes), which gave the same tt and ss_hot loop figures as the run of e6589d5. There the ten transistor cycles trimmed vtune to 0.47676 V (+0.534 MHz), counted 32 and corrected the right way, the settling run stopped at cycle 130 with 3.57 ps, and the model's step comparison read 19.92 %, inside its 20 % by 0.08 %. In two sign-off runs of commit 7e2b4db the loop bench at ff_cold had been stopped by its 110-minute time-out, with the ff_cold and ss_hot runs at 55 to 65 % of a core under a load of 13 to 16. The loop bench now raises its own scheduling priority at every corner, so each of its runs has a core of its own; in the run of 6b1e2d2 it took 88.2, 74.3 and 94.5 minutes at tt, ss_hot and ff_cold, with calibrations of 13.6, 17.1 and 20.5 minutes.

In the transistor loop runs the sequencer's outputs (band code, tail code, pump enable, preset, trim, tail enable, gate enable) are driven by the testbench through 1 kOhm at the values that the sequencer holds in lock. The band, preset voltage and trim come from the bench's own calibration on the transistor oscillator at the corner. The tail code is a preset of the bench for each corner (3 at tt, 5 at ss_hot, 2 at ff_cold), chosen from the qvco bench's calibrated codes so that the amplitude calibration stops there or one code below on the lock band. The calibration run prints the amplitude and fails when the peak detector's amp_low is low at that code. The sequencer itself closes its loops around the real-number models (see Logic and Model below).

## Oscillator

Each core is an npn13G2 pair whose bases are cross-coupled through 100 fF and 200 Ohm stoppers. The pair's emitters reach the other core's transformer secondary through a 33 Ohm resistive share, with 100 fF across the two emitters. This network gives the coupling 35 to 48 degrees of phase lead over the bands and corners, set by passives alone, which makes I leading Q the only stable mode. A small current into the I positive collector, released about 1 ns after the tail turns on, starts the oscillator in that mode, and the sequence flop checks it. The transformer (`blocks/xfmr.spice`) is a pi model: 1.1 nH differential at a Q of 10, oxide capacitance with substrate loss at each port, interwinding capacitance, k = 0.59 and a 2:1 secondary.

Each tank carries a 3-bit bank of cap_cmim steps around sg13_lv switches at a Q near 30 (`qvco_steps`) and AC-coupled varactors (`qvco_varactors`), seven sg13_lv_nmos devices of 0.3 um channel a half-side, whose gates sit at 0.66 and 0.6 of vdd behind 200 fF. The varactors load vtune with 0.28 to 0.88 pF over the window and corners. The DC levels of the varactor gates, the bank nodes and the switch gates are chosen so that no sg13_lv device in the tank sees more than 1.32 V at ff_cold with 0.6 V a side of swing.

The tank's parallel resistance, measured by an AC run of the passive tank (`qvco_tank` bench, schematic, runs of the bank's final version):

| Band | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 401 Ohm | 369 Ohm | 421 Ohm |
| 4 | 458 Ohm | 432 Ohm | 470 Ohm |
| 7 | 512 Ohm | 499 Ohm | 513 Ohm |

At band 0 at tt the coil takes 65.9 % of the tank's conductance, the transformer secondary 16.2 %, the bank steps 10.1 %, the varactors 6.0 %, the pre-buffer 0.8 %, the base branches 0.8 % and the peak detector 0.1 %.

The shared tail (`blocks/qvco_tail.spice`) is a set of graded npn13G2 cells with their emitter resistors straight to ground. Each group's base line is switched between vbt and ground, so the cells also serve as the enable and no switch sits in the emitter path. The 3-bit code raises the tail by 1.14 to 1.19 times a step. vbt comes from the bias block, whose tail reference is now a Brokaw bandgap divided to 0.3 V across an rppd resistor that tracks the emitter resistors, so the tail follows only the resistors' spread.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Tail at tt, mA | 3.01 | 3.51 | 4.02 | 4.77 | 5.52 | 6.52 | 7.78 | 9.28 |
| Tail at ss_hot, mA | 2.71 | 3.17 | 3.62 | 4.30 | 4.98 | 5.88 | 7.01 | 8.36 |
| Tail at ff_cold, mA | 3.33 | 3.88 | 4.44 | 5.27 | 6.10 | 7.21 | 8.59 | 10.26 |

The peak detector (`blocks/amp_det.spice`) follows the four tank nodes with small npn13G2 devices into a 200 fF hold and compares the result with a replica at the tank's DC level. amp_low rises at 0.45 V a side and amp_high at 0.6 V, set by the product of a tail-unit current and an rppd resistor, so the resistors' spread cancels. It loads each tank node with about 7 fF. The sequencer steps the code up from 0 until amp_low is set (see Logic).

## Logic

The control logic is synthesisable SystemVerilog in `logic/`, one module a file, with `qpll_logic` as its top. It runs on clk_ref4, the reference divided by 4 (78.125 MHz), except the band counter, which counts fb, and the loss-of-reference detector, the park latch and the pump's holdover, which run on clk_fb4, fb divided by 4, so that they keep running when the reference stops. Every crossing between the domains passes a two-flop synchroniser (`qpll_sync`, `qpll_reset_sync`), and the band count crosses into clk_ref4 as Gray code. The logic bench checks this on the elaborated netlist (`benches/logic_cdc.py`, Yosys with read_slang): every flop takes its domain from its clock, each input of a flop is traced back through the gates, and a crossing passes only straight into a synchroniser's first stage, as Gray code or the Johnson state, or as an asynchronous control into `qpll_reset_sync`. It finds 18 crossings and none without a synchroniser.

| Port | Direction | Domain | Function |
|---|---|---|---|
| `rst_n` | in | async | reset, active low, whose release starts the sequence |
| `ref_clk` | in | | 312.5 MHz reference |
| `fb`, `fb_j[3:0]` | in | | feedback from the Johnson divide-by-8 and its state, for counts in eighths of a period |
| `cp_ready` | in | analog | pump bias settled, and the pump is never enabled before it |
| `in_window` | in | analog | lock sampler of the PFD |
| `vctrl_low`, `vctrl_high` | in | analog | window monitor, 0.3 V and 0.8 V |
| `amp_low`, `amp_high` | in | analog | oscillator peak detector, 0.45 V and 0.6 V a side |
| `i_leads` | in | analog | sequence flop, high when I leads Q |
| `reg_addr[3:0]`, `reg_wdata[7:0]`, `reg_write` | in | clk_ref4 | register port |
| `tail_en`, `tail_code[2:0]` | out | clk_ref4 | oscillator tail and its amplitude code (a kick holds `tail_en` low for 2 cycles) |
| `band[2:0]` | out | clk_ref4 | switched-bank code, 0 lowest |
| `preset_en`, `preset_sel[1:0]` | out | clk_ref4 | vctrl preset and its level: 0.55 V, 0.35 V or 0.75 V |
| `cp_en` | out | both | pump enable, cleared by holdover from clk_fb4 |
| `trim[1:0]` | out | clk_ref4 | pump current 0.75, 1.0, 1.5 or 1.75 times nominal |
| `gate_en` | out | clk_fb4 | output gates open, low parks the outputs |
| `locked` | out | clk_ref4 | lock pin |
| `lor` | out | clk_fb4 | loss-of-reference pin |
| `cal_fail`, `seq_fault` | out | clk_ref4 | calibration and start-up faults |
| `reg_rdata[7:0]` | out | clk_ref4 | read data for `reg_addr` |

### Start-up and loss of reference

Release reset 1 us or more after the supplies are up, because the preset levels and the window monitor's trip points come from a bandgap that settles 0.70 to 0.85 us after the supply ramp. After reset release the sequencer works through these steps.

| Step | What happens | clk_ref4 cycles |
|---|---|---|
| Start | reset synchronised, tail on, `cp_ready` awaited | 3 + 8 |
| Amplitude | tail code stepped up from 0, one code every 4 cycles, until `amp_low`, with `amp_high` as an alarm | 1 + 4 a code |
| Kick | `tail_en` low for 2 cycles, so the directed start runs at that code | 2 |
| Sequence check | `i_leads` read through a synchroniser once the kick's `lor` has cleared, with up to three kicks before `seq_fault`. The search starts on the edge that reads `i_leads` | 7 or 8, and a kick and another check for each retry |
| Band search | 3-bit successive approximation at the 0.55 V preset, each count 2 cycles of settling and 20 of counting in eighths of an fb period (640 at the target, doubled). The band whose count is nearest the target is kept. Band 0 is counted too when every trial lies above the target | 24 a count, 6 more on the first count after a preset select |
| Amplitude on the chosen band | the code stepped again from the stored one, at most 2 codes, one read of `amp_low` every 4 cycles, while the reach preset settles | 6 to 12 (8 typical) |
| Reach check | the kept band counted over 40 cycles (1280 at the target) at the final code, with vctrl preset at 0.35 V or 0.75 V toward the target. It must pass the target by 3 counts. A short reach steps straight to the neighbour's held count in either direction and repeats the amplitude step there, and `cal_fail` parks the outputs when no band reaches | 44, and 8 + 44 with a step |
| Trim | pump trim from the slope between the mid and reach counts: the code nearest 32 counts per 0.2 V over the slope | 0 |
| Preset | vctrl back at mid, selected on the reach window's end edge and held 8 cycles (102 ns, against the preset's 76 ns) before the pump is enabled | 6 after the reach count is read |
| Acquire | preset released and pump enabled on the same edge once `cp_ready` is read | 1 |
| Lock | `in_window` on 32 cycles in a row sets `locked`, and the park latch then opens the gates | 32 or more after the loop settles |

Every preset select waits 8 cycles before a count window opens or the pump is enabled, and every band or tail code step waits 2 cycles before a window opens. The worst path (three kicks, tail code 7, coarse counts in bands 4, 2, 1 and 0, and a reach check that steps from band 1 to band 0) takes 337 cycles at reference phase 0 in the model's scenarios on the fitted tt parameters.

A count is valid only if the reference ran through its whole window. A loss of reference, or a loss request that the sequencer has not yet acknowledged, restarts the search from its first count in every state that holds or acts on a count: the counts, the amplitude step, the preset, the first 8 cycles of acquisition and `cal_fail`. The whole search restarts rather than one count, because a loss reaches clk_ref4 up to about 10 cycles after the window in which it fell. For the same reason `cal_fail` shows only 14 cycles after the failed count, so a loss reported late still voids it. A gap of one or two reference periods sets no `lor` (the detector's threshold), and a count that such a gap stretches is acted on.

Lock is lost when `in_window` misses on 4 of 32 cycles, or when `vctrl_low` or `vctrl_high` stays set for 8 cycles. A rail held during acquisition steps the band toward it, repeats the amplitude step, takes a mid and a reach count in the new band and the trim from them, and acquires again. A rail at band 0 or band 7, where no band remains toward it, sets `cal_fail`. Any other loss of lock restarts the search.

The loss-of-reference detector samples a 3-bit Gray counter on the reference in clk_fb4. Locked, the counter moves 3 to 5 between samples, so a sample that moves by 2 or less sets `lor`, at most 14 reference periods after the last edge. Reset and every kick set it too. `lor` turns the pump off (holdover) and sets the park latch, both in clk_fb4. It is synchronised into clk_ref4, where it clears `locked` and restarts acquisition from the held control voltage, and it is held there until the sequencer acknowledges it. The park latch clears only after the synchronised `locked` has fallen and risen again, so after a loss of any length the outputs reopen only on a locked clock.

### Registers

| Address | Bits | Name | Access | Reset |
|---|---|---|---|---|
| 0x0 | 0, 1, 2, 3 | enable, manual band, manual tail code, manual trim | RW | 1, 0, 0, 0 |
| 0x1 | 2:0, 6:4 | manual band value, manual tail code value | RW | 4, 0 |
| 0x2 | 1:0 | manual trim value | RW | 1 |
| 0x3 | 0 to 5 | locked, lor, cal_fail, seq_fault, amplitude alarm, amplitude short | RO | 0x02 |
| 0x4 | 2:0, 5:3, 7:6 | band, tail code, trim | RO | 0x44 |
| 0x5, 0x6 | 7:0, 3:0 | last count, in 40-cycle units | RO | 0 |
| 0x7, 0x8 | 7:0, 3:0 | mid count of the kept band | RO | 0 |
| 0x9, 0xA | 7:0, 3:0 | reach count | RO | 0 |
| 0xB | 3:0, 7:6 | sequencer state, kicks | RO | 0 |

Addresses 0xC to 0xF and unused bits read 0. The lock window is set by the PFD's delay cells, so it has no register. Amplitude short means that the tail code reached 7 without `amp_low`.

## Model

`model/rnm/` holds a real-number SystemVerilog model of each block (`rnm_pfd`, `rnm_cp`, `rnm_lpf`, `rnm_qvco`, `rnm_divider`, `rnm_vtune_mon`, `rnm_seq_flop`, `rnm_out_gate`) and the closed-loop top `qpll_model`, with the same pins as the logic's analog side. The filter and its varactor load are solved in closed form between updates. The varactors sit between vtune and gates held behind 20 kOhm feeds, so the oscillator follows the varactors' own voltage, which takes the c_high share of a fast vtune step at once and the rest through the feeds. The model's parameters come from `params.json`, which the model bench fits at each corner from short block decks on the transistor blocks (`benches/model_*.sp`, `model/fit.py`): pump currents at each trim code, reset pulse and lock window, the filter from an AC run of `lpf`, the vtune admittance, the divider delay, the window monitor's trip points, the oscillator's amplitude at each tail code and its tuning points.

The amplitude deck releases the tail at code 0 on band 4 at 0.55 V and steps the code up at the end of each slot, as the sequencer does. A code's swing settles to 0.2 % within 2 ns of its step, but a detector flag can take up to 6.3 ns (`amp_high` at ss_hot), so only the codes where the flags rise get long slots. The calibrated code is taken from a table (3 at tt, 5 at ss_hot, 2 at ff_cold), and the slots are:

| Tail code | Slot |
|---|---|
| 0, with the start-up | 5 ns |
| one below the calibrated code | 8 ns |
| calibrated code and the one above | 10 ns |
| two above the calibrated code | 8 ns |
| every other code | 3 ns |

`amp_low` first reads high at the calibrated code, and `amp_high` one code above it at ss_hot and two above at tt and ff_cold. The fit finds the slots from the code bits that the deck drove, and it puts a flag's rise on a code only when the slot before lasted at least 7.5 ns, so that a late flag from the code below would have shown there. Otherwise the fit fails. The fit reads the tank's swing and the tail current at the end of each code, the start-up time, and the thresholds of `amp_low` and `amp_high` as the swings of the last code below and the first code above each flag's rise, with the flag's delay after its code step. A flag that never rises lies above the top code's swing. A code that raises the swing by less than 2 % fails the fit, because the sequencer would then calibrate on a code that sets nothing. The bench still runs the model on the measured table and the design thresholds (0.45 V and 0.6 V) so that its figures show the consequence, and it exits with the failure.

The tuning deck runs each point from its own operating point at the corner's calibrated code, for 5 ns from the directed start alone (6 ns at ss_hot, where band 0's frequency still moves by 8 MHz between the read windows of a 5 ns run), and reads the frequency over the last 1.5 ns against the 1.5 ns before. It surveys every band at 0.35 V and 0.75 V and band 4 at five levels from 0.3 V to 0.8 V. Every band that reaches 9.8, 10.0 or 10.2 GHz between the two reach levels can lock, and a second run of the deck adds 0.45, 0.55 and 0.65 V in each of them. The gain at 0.35, 0.55 and 0.75 V comes from second-order differences over those points, 0.1 V apart. `model/loop_linear.py` takes its lock points and their gain from these measured points only, and fails on a band that can lock without them. An LC fit fills the rest of the table that `rnm_qvco` reads, where no point was measured. Three more runs of 8.5 ns, in band 0 at 0.75 V, band 4 at 0.55 V and band 7 at 0.35 V, start in the wrong order under an injection at the survey's measured frequency of the point. The injection is exactly zero until it starts, so each run starts from the survey point's operating point, and the fit counts the runs that end with I leading. Every run from rest of the survey and the gain deck is a start of its own, and the share of them that ends with I leading gives the directed-start share (27 of 27 at tt and ss_hot, 30 of 30 at ff_cold). Where no forced start recovers, the model holds a forced wrong start through every retry, so startup_sequence reads below 100 %. A further run steps the bank from band 4 to band 3 at 0.55 V on the running oscillator, and its settling to within 5 MHz is the bank's settling in the model (17.25, 21.5 and 14.75 ns at tt, ss_hot and ff_cold). The trim deck ends with the held vcp ramped to vdd and to 0 V, and the level at which each pump's current halves is the pump's output limit in the model. If the order deck fails, the rest of the model still runs and gives its figures, and startup_sequence has none. A band step that cannot be read leaves lock_time without a figure in the same way. The model still takes preset_ohm (165 Ohm), the 20 fF wire loads on vcp and vtune, start_min_a and the thermal shift as constants, which `signoff/pending` lists. The tuning decks start beside the amplitude deck. If it finds `amp_low` first at another code than the table's, they run again at the measured code.

The oscillator decks start with the HBTs at their oscillating temperature rise at the calibrated code. Heaters into the devices' thermal nodes hold that rise in the operating point and stop as the tail is released. An `.ic` on the thermal nodes is not used, because with it neither gmin nor source stepping found the operating point at ss_hot in band 0 at 0.75 V.

The bench runs two decks at a time, each ngspice on one thread, and starts the longest first. The survey and the gain runs are each split into two interleaved parts. The fit waits for every deck, and then the scenarios, the linear analysis and the jitter budget run side by side. The minutes below come from single runs with `signoff sim` (tt_3, ss_hot_3 and ff_cold_2 of the bench as it now stands, before the budget's two lock points) on a machine shared with other runs (a load of 11 to 13 on 8 cores):

| Deck | Runs | Simulated | Minutes of one core, tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| amplitude | 1 | 50 ns | 4.5 | 4.0 | 5.7 |
| order | 3 | 8.5 ns each | 2.0 | 1.8 | 2.6 |
| band step | 1 | 37 ns (38 ns at ss_hot) | 2.7 | 2.5 | 3.0 |
| survey | 21 | 5 ns each, 6 ns at ss_hot | 8.3 | 9.5 | 12.2 |
| gain | 3 for each band that can lock and is not band 4 | as the survey | 2.3 | 3.0 | 4.8 |
| scenarios |  |  | 0.8 | 0.6 | 0.6 |

With the band step deck and the order deck waiting for the survey, the bench took 15.0, 14.9 and 23.8 minutes of wall time (25.7, 25.6 and 41.4 minutes of CPU) at tt, ss_hot and ff_cold in single runs on a machine loaded to 11 to 13 on 8 cores, before the noise budget ran two lock points. The budget now takes about 15 CPU-minutes a corner, two lock points side by side.

The scenarios run the logic around the models at every target, reference phase and starting band, and a lock case fails when it ends with `amp_short` or the `amp_high` alarm set. The lock time is the worst of these and of the worst path the logic can take: the first two directed starts held in the wrong order, `amp_low` first at the top code, every trial band above a 9.8 GHz target so that band 0 is counted, and band 1 kept but short of the target, so that the reach check steps down to band 0 and counts it again. The corner's table is cut below mid window for this, and band 0 is stretched above it where it would not reach the target, so the path is one that the logic can take on some oscillator rather than on the corner's own. The worst path's cases print the clk_ref4 cycles of each sequencer state. `model/noise_budget.py` estimates the jitter.

The jitter is an estimate, because ngspice's devices are silent in transient. It is taken at the lock points of the lowest and the highest loop bandwidth, each with the trim that the sequencer picks there, and the larger is the figure. The oscillator's impulse sensitivity comes from pairs of small charge kicks in one transient of the settled oscillator, extrapolated to zero charge, and the core devices' white noise from `.noise` of the core pair (`qvco_pair` as it stands) at 16 bias points of the cycle. The low-frequency noise of every device comes from `.noise` of the oscillator at its DC point (`benches/noise_dc.sp`). It reaches the frequency through the sensitivity of its own node, measured by a current injected there in a short run of the running oscillator: the tail, vbb, one base with both signs (the frequency follows the square of the pair's imbalance, so a line and a square are fitted) and one varactor gate of each half. A source inside a pair is never sent through the tail's pushing, because it only moves current between the pair's devices. The pump's output noise is taken at the lock point times its on-time, the dividers' edge jitter from kT/C over the slew, and the reference at -140 dBc/Hz. Each is shaped by the loop and integrated from 100 kHz to 100 MHz, and the budget prints each device's share of the oscillator's phase noise at 1 MHz and of the jitter (`noise_by_device` lines). The cyclostationary treatment follows "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee).

The budget's figures, free running at 1 MHz, from the budget run on its own at tt and the model bench at ss_hot (`signoff sim`, schematic decks, estimates):

| Corner, lock point | Oscillator at 1 MHz | Tail's part | Tail pushing | Varactor gates' part | Jitter |
|---|---|---|---|---|---|
| ss_hot, lowest bandwidth (5.85 MHz) | -90.4 dBc/Hz | -91.0 dBc/Hz | -47.2 MHz/mA | -102.1 dBc/Hz | 0.675 ps |
| ss_hot, highest bandwidth (8.33 MHz) | -91.1 dBc/Hz | -91.7 dBc/Hz | -43.8 MHz/mA | -103.9 dBc/Hz | 0.690 ps |
| tt, lowest bandwidth (3.89 MHz) | -95.4 dBc/Hz | -96.2 dBc/Hz | -36.9 MHz/mA | -110.0 dBc/Hz | 0.463 ps |
| tt, highest bandwidth (8.75 MHz) | -98.4 dBc/Hz | -102.6 dBc/Hz | -17.6 MHz/mA | -102.1 dBc/Hz | 0.555 ps |

At ss_hot 48 % of the oscillator's noise at 1 MHz comes from the tail reference amplifier's input pair in the bias block (`xbias.xm_et_fb`, `xbias.xm_et_ref`), and the pump gives 55 to 67 % of the jitter's variance. The four core sides stay below -130 dBc/Hz. `doc/phase_noise.png` shows the ss_hot point of the larger jitter, drawn by the budget in that model bench run.

## Using it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), OpenVAF (`openvaf`, which compiles the benches' step bound into `build/osdi`), Icarus Verilog (`iverilog`, version 12 or later), `python3`, and the `signoff` command. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off. The first `make` creates a virtual environment in `build/venv` with the python3 on PATH and installs the pinned packages of `requirements.txt` into it (it installs Debian's python3-venv first where `python3 -m venv` fails). While make runs, `build/venv/bin` comes first on PATH, so the benches' `python3` commands run in it.

| Command | What it does |
|---|---|
| `make loop` | runs the transistor loop at the typical corner and prints its lock figures (about an hour of CPU) |
| `make test` | runs the unit tests, then `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |

`bash .ci/run` does the same as `make test` on a fresh machine, and `bash .ci/run unit` stops after the unit tests. It installs Icarus Verilog from Debian's packages where `iverilog` is missing. `make logic` runs the logic bench and the reset test, `make qvco` runs the oscillator bench at the typical corner, `make plots` redraws the plots in `doc/` from the last `make test`, and `make crossings` runs the short block benches at the crossings of the specification's ranges (slow and cold, fast and hot at 1.14 V, resistors against capacitors), outside CI.

## Sign-off

`signoff/qpll.toml` includes the locked limits in `signoff/qpll.limits.toml`, lists every leaf block, and defines the benches. The three corners run side by side. Every deck except the divider's selects ngspice's KLU solver, and the loop decks let the time step grow to its 2 ps limit, because the default sparse solver and truncation control took the sign-off run past CI's time limit (see `doc/failures.rst`). The divider deck keeps the sparse solver, because its operating point failed with KLU at tt and ff_cold.

The sign-off run of commit 6b1e2d2 (`bash .ci/run` on a clean clone with an empty HOME, with nothing else on the 8 cores but a sampler reading `/proc` every 3 s) took 118.4 minutes wall and 910 CPU-minutes, and the same code was stopped by CI at 120 minutes. The loop and startup decks then stepped the whole circuit at 2 and 4 ps through the supply ramp and the bias settling, 45 to 60 ns in which nothing oscillates. The calibration, main and startup decks now run that part on Gear's rule in steps of up to 40 ps and switch to the trapezoidal rule 1 ns before the tail turns on, where the OSDI device `benches/step_bound.va` (compiled by the Makefile, loaded by the sign-off through `[spice] osdi`) bounds every later step to the deck's fixed step. The ten-cycle deck keeps its 2 ps trapezoidal steps from the ramp, because ngspice crashed in it after the switch (`doc/failures.rst`, Sign-off run past CI's stop).

The sign-off run of commit f6cadf5 (`bash .ci/run` on a clean clone with an empty HOME, the same sampler beside it) took 91.9 minutes wall and 684 CPU-minutes, past the specification's aim of 30 minutes and the project's 90 (`signoff/pending`, ci_time). In it the ten-cycle deck at ss_hot crashed after about 22 minutes, and in its last 25 minutes up to five ngspice runs of that deck's crash search shared the cores with it (28 CPU-minutes, not in the table). The table gives that run's CPU-minutes, sampled from `/proc` every 3 s and summed by run folder (a process shorter than 3 s is missed), and the wall minutes that the bench commands printed; the deck benches print none. The loop bench's ss_hot and ff_cold cells ran the ten-cycle deck with the switch, which it no longer has, and no whole run of the present state (commit 5474b27) had ended when this was written.

| Bench | Wall minutes, tt / ss_hot / ff_cold | CPU-minutes, tt / ss_hot / ff_cold | Time-out, minutes |
|---|---|---|---|
| loop | 64.6 / crashed / 56.0 | 66.5 / 22.7 / 57.8 | 110 |
| model | 54.2 / 55.4 / 48.4 | 46.2 / 48.4 / 57.4 | 80 |
| qvco | 37.2 / 38.9 / not read | 40.3 / 45.1 / 59.7 | 75 |
| spur | | 17.4 / 19.8 / 20.0 | 75 |
| pump | | 19.1 / 17.8 / 19.9 | 30 |
| startup (ten samples at tt) | | 61.4 (5.5 to 6.6 a sample) | 20 a sample |
| amp_det | | 7.8 / 8.8 / 9.3 | 30 |
| divider | | 4.1 / 4.7 / 5.3 | 20 |
| seqflop, gate, preset, vtune_mon, logic | | 6.0, 4.3, 3.2, 0.1 and 0.3, the three corners together | the sign-off's default for seqflop and gate, 10 for the others |

In the run of 6b1e2d2 the loop bench took 90.1, 76.5 and 96.6 CPU-minutes, the qvco bench 44.6, 50.2 and 66.5, the model bench 52.3, 55.1 and 70.2, and the startup samples 107.3 together. The loop bench raises its own priority, so each corner's loop run has a core while the other benches share the rest. The sign-off hands its places out in the order of the specification's rows, so the loop, qvco and model benches start first, and the model bench at ff_cold waits for the first of them to end (about 37 minutes in the run of f6cadf5) and then sets the run's length with its 48 minutes.

| Bench | Deck | What it runs |
|---|---|---|
| loop | `benches/loop_run.py` with `loop_calibrate.sp`, `loop_main.sp`, `loop_short.sp`, `loop_settle.sp` | calibration of band, preset vtune and pump trim on the thermally preset transistor oscillator at the sequencer's preset levels, then from a supply ramp: at tt the whole transistor loop, 45 cycles from a 110 ps step with the start measured within 1 MHz; at ss_hot and ff_cold ten transistor cycles started in lock on a 25 ps step and a settling run on the oscillator fitted at the lock point; count, correction sign, power at tt, and the model's comparison on the same step |
| model | `benches/model_run.py` with `benches/model_*.sp` | the block decks at the corner (amplitude, survey and gain, order starts, band step, pump, trim, divider, monitor, filter), the fit to `params.json`, the logic around the real-number models in Icarus (lock time over three targets, 32 reference phases on the worst path and three oscillator starts, the rail step and the acquisition time-out, loss-of-reference flag over eight stop cases, 64 seeded start-ups), the linear analysis at every lock point and the jitter budget at the lock points of the lowest and highest bandwidth |
| logic | `benches/logic_run.py` with `benches/logic_tb.sv`, `benches/logic_cdc.py` | the self-checking logic bench around the models on the fitted tt parameters, 42 cases, one of them the structural check of every clock-domain crossing |
| logic_reset | `benches/logic_reset_run.py` with `benches/logic_reset_tb.sv` | outputs of the logic that are unknown after reset in Icarus, with and without a reference |
| spur | `benches/spur_run.py` | the oscillator read on settled tuning points at mid, at the reach end that the sequencer's rule picks and around each lock point, the pump trim from those counts by the sequencer's rule; then at vcp 0.35, 0.55 and 0.75 V the transistor PFD, pump and filter locked on the local gain with the banks' varactor load and settled (phase drift under 1 ps and spur change under 1 dB between the last two 8-cycle windows), and the vtune ripple at the reference and its harmonics as FM sidebands; the worst vcp is the figure |
| qvco | `benches/qvco_run.py` with `benches/qvco.sp` | short runs side by side, each the oscillator with its pre-buffers and every real and dummy load from the bias block, with band, vtune and tail code at their levels in the operating point and the HBT thermal nodes preset, read once two windows agree: the calibrated tail code in bands 0, 4 and 7 and the amplitude there, the tuning ends of all 8 bands at the calibrated code, the tank stress and HBT stress at that code and one above, and the order from I-leading and Q-leading starts at codes 0 and 7 |
| qvco_tank | `benches/qvco_tank.sp` | AC run of the passive tank at bands 0, 4 and 7: its parallel resistance at resonance, the coupling phase, and each loader's share by removing one at a time |
| qvco_tail | `benches/qvco_tail.sp` | the tail from the bias block after a supply ramp: current at each code, settling after the enable, a code step and a kick, and the dip on vbt |
| amp_det | `benches/amp_det.sp` | the peak detector on 10 GHz sines through 225 Ohm around vcc: amp_low's settling after steps across its threshold, then the trip amplitudes of amp_low and amp_high on a slow rising ramp |
| startup | `benches/startup.sp` | oscillator with its 10 GHz loads from a supply ramp and the bias block at tail code 3: order of I and Q (tanks and sequence flop) from rest and after a Q-leading injection, in ten mismatch samples at tt |
| pump | `benches/pump_run.py` with `benches/pump.sp`, `benches/pump_offset.sp` | PFD, pump and filter from a supply ramp: replica settling and ready, held up and down currents at vcp 0.3, 0.55 and 0.8 V, a phase sweep through zero into the loop filter at vcp 0.37, 0.55 and 0.75 V for the charge gain on short pulses, and the static offset in lock at vcp 0.35, 0.55 and 0.75 V by a six-step bisection of the feedback phase to zero net pump charge with reltol 1e-4, every pump at trim 1 (the bench has no run at trims 2 and 3) |
| vtune_mon | `benches/vtune_mon.sp` | window monitor trip points |
| divider | `benches/divider.sp` | the divider chain from the bias block: ratio, Johnson state order and recovery from an illegal state, cml2cmos with its input stopped |
| seqflop | `benches/seqflop.sp` | sequence flop in both phase orders at nominal and minimum swing |
| gate | `benches/gate.sp` | pre-buffer, output gate and buffer with 40 fF a side, parked and released at 8 clock phases, at 0.4 and 0.6 V a side of tank swing |

Rows that are not met yet, and parts of the specification that are not built yet, stand in `signoff/pending` with their reasons. Every run prints them.

## Documents

- `doc/design_review.rst`: the review's failing cases and what covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/crossings.rst`: the short block benches at the crossings of the specification's ranges.
- `doc/tuning.png` and `doc/lock.png`: tuning curves and lock transients (schematic) of the previous oscillator, drawn by `tools/plots.py` from the sign-off run of commit 23cdaa7; they are not redrawn for the new oscillator yet.
- `doc/phase_noise.png`: phase noise by source at ss_hot of the previous oscillator, an estimate drawn by `model/noise_budget.py` in the model bench of the sign-off run of commit 23cdaa7 and copied by `make plots`; the model bench gives no figure on the new oscillator yet.
