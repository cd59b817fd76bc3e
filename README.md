# grove-quadra

grove-quadra is a quadrature clock PLL for IHP SG13G2. It multiplies a 312.5 MHz reference by 32 and delivers I, Q, Ib and Qb at 9.8 to 10.2 GHz to the quarter-rate serializer of a 40 Gb/s transmitter. The oscillator is a transformer-coupled quadrature VCO on npn13G2: two tail-biased LC oscillators share one tail, and each primary coil drives the other oscillator's emitters through a 2:1 secondary, so there are no coupling transistors. The oscillator, dividers and output stages run from vcc = 2.5 V, the phase detector, pump, filter, bias, window monitor and Johnson divider from vdd = 1.2 V.

```
 ref 312.5M ─► pfd (+ lock sampler) ─up/dn─► cp ─► lpf ─vtune─► qvco_osc: qvco + 2 xfmr + 2 qvco_bank + 2 prebuf
                  ▲ fb                        ▲ iref  │ cp_ready  │            │ I (cki)                │ Q (ckq)
                  │                         bias ─vbt─► all HBT tails        │                        │
  fb_j0..3 ◄─ tspc_div8 ◄─ cml2cmos ◄─ cml_div2_5g ◄─ cml_div2 ◄──────────────┤        cml_div2_dummy ◄┤
  (Johnson state)                         seq_flop (I samples Q) ◄────────────┴────────────────────────┤
                  vtune_mon (0.3 V, 0.8 V, bandgap)   out_gate + cml_buf ──► out_i out_ib    out_gate + cml_buf ──► out_q out_qb
```

Every leaf block is one hand-written SPICE subcircuit in `blocks/`, on the kit's devices, with the reason for each size beside the device. `blocks/qvco_osc.spice` and `blocks/qpll_top.spice` wire the leaves together and are included by the benches. Coils and transformers are pi models with a Q of 10 in `blocks/xfmr.spice`, because the kit has no inductor model.

## Results

Every figure below comes from schematic simulation (junction areas from the kit's defaults, wire loads estimated). The table was filled from the sign-off run of commit 1d30ff6 (`make test` on a clean clone, the three corners side by side, 59 minutes). None comes from an extracted layout or from the model, except where a row says the settling run, whose oscillator and dividers are behavioural.

| Figure | tt | ss_hot | ff_cold | Limit | Bench |
|---|---|---|---|---|---|
| Lock phase error, worst of the last 8 reference cycles | 2.7 ps (transistor run) | 12.9 ps (settling run) | 7.1 ps (settling run) | at most 20 ps | loop |
| Mean error over the last 8 cycles | 0.3 ps | -12.6 ps | -6.8 ps |  | loop |
| Start error of the transistor run | 111 ps | 113 ps | 118 ps | at least 100 ps | loop |
| Oscillator cycles in each of the last ten fb cycles (transistors) | 32 | 32 | 32 | 32 | loop |
| Correction moves the error toward zero (transistors) | yes | yes | yes | yes | loop |
| Power, both supplies, locked, outputs loaded | 83.7 mW |  |  | at most 100 mW at tt | loop |
| Band and preset vtune from the bench's calibration | 4, 0.525 V | 6, 0.460 V | 3, 0.369 V |  | loop |
| Held oscillator before the close, and the corrected preset | 10.0064 GHz, 0.5202 V |  |  |  | loop |
| Oscillator gain, 0.45 to 0.6 V, settled | 1243 MHz/V | 1280 MHz/V | 1348 MHz/V |  | loop |
| Loop bench minutes, loaded | 57 | 44 | 49 |  | loop |
| Transistor run, ms a time step | 37 | 34 | 45 |  | loop |
| Reference spur | -67.2 dBc | -63.3 dBc | -72.6 dBc | at most -45 dBc | spur |
| Lowest frequency, band 0 at 0.3 V | 9.02 GHz | 8.60 GHz | 9.44 GHz | at most 9.8 GHz | qvco |
| Highest frequency, band 7 at 0.8 V | 10.97 GHz | 10.55 GHz | 11.49 GHz | at least 10.2 GHz | qvco |
| Least overlap of adjacent bands | 74.9 % | 50.3 % | 76.2 % | at least 20 % | qvco |
| Largest voltage across an sg13_lv tank device | 1.311 V | 1.255 V | 1.430 V (missed) | at most 1.32 V | qvco |
| I leads Q from rest and after a forced wrong-order start | yes | yes | no (missed) | yes | qvco |
| The same from a supply ramp, ten mismatch samples | 10 of 10 |  |  | every sample | startup |
| Pump up/down mismatch, vcp 0.3 to 0.8 V | 0.18 % | 0.42 % | 0.14 % | at most 1 % | pump |
| Static offset of PFD and pump at vcp 0.55 V | +2.18 ps | +0.28 ps | +3.85 ps | within 5 ps | pump |
| Pump charge gain on short pulses over Icp, worst of vcp 0.37, 0.55 and 0.75 V | 0.978 | 0.984 | 0.979 | at least 0.9 | pump |
| Pump bias ready after the supply ramp | 32.2 ns | 40.7 ns | 26.5 ns | at most 50 ns | pump |
| Window monitor trip points | 0.299 / 0.801 V | 0.296 / 0.794 V | 0.301 / 0.807 V | within 10 mV of 0.3 / 0.8 V | vtune_mon |
| Input cycles a feedback cycle, 10, 9 and 11 GHz | 32 | 32 | 32 | 32 | divider |
| Johnson state order, and recovery from its worst illegal state | yes, yes | yes, yes | yes, yes | legal, recovered | divider |
| cml2cmos output with its input stopped, from the nearest rail | 18 mV | 16 mV | 18 mV | at most 50 mV | divider |
| Phase orders the sequence flop reads | 2 | 2 | 2 | 2 | seqflop |
| Narrowest output pulse while parking or releasing | 48.95 % | 47.97 % | 49.44 % | at least 40 % | gate |
| Outputs low while parked | yes | yes | yes | yes | gate |

The transistor loop at tt runs the whole deck: every block as transistors, 30 closed reference cycles after a 110 ps start error, with the band and preset that its own calibration found on the oscillator at that corner. The run starts from a supply ramp with the filter held at the preset, reads the held oscillator 28 ns after its tail turns on, moves the preset onto 10 GHz with the calibration's gain, and closes the loop once the pump reports ready. At ss_hot and ff_cold the whole run would take well over 30 minutes, so the specification's two-run scheme stands in for it: the lock figure comes from a 100-cycle settling run with the transistor PFD, pump, filter and bias and a behavioural oscillator and divider fitted to that corner's calibration and the banks' measured vtune load, and the count, the correction's sign and the start error come from ten transistor reference cycles started at the settled vtune. Power is printed only by a locked transistor run, and only at tt. `doc/lock.png` shows the tt transistor run beside the corners' settling runs.

The landed oscillator is the first cut. Its amplitude is not regulated, so the tank stress and the start-up order miss at ff_cold. Its bench in CI still reads each tuning point before the bank has settled; a bench that reads every point after it settles needs 41 to 54 minutes a corner and more at ff_cold, so it is not in CI yet. An oscillator with base-switched graded tail cells and a peak detector was drawn up, but it needs too much tail current and loses quadrature at ff_cold, so it is not in this version (see `doc/failures.rst`). The start-up order holds at tt in ten mismatch samples (startup bench).

The sequencer, band search, amplitude calibration and lock detector are not written yet. In the loop runs their outputs (band code, pump enable, preset, trim, tail enable, gate enable) are driven by the testbench through 1 kOhm at the values that the sequencer would hold in lock, and the band and preset voltage come from the bench's own calibration on the transistor oscillator at the corner. The pump is enabled only once its `cp_ready` flag is high, as the sequencer must do.

## Using it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), `python3`, and the `signoff` command. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off. The first `make` creates a virtual environment in `build/venv` with the python3 on PATH and installs the pinned packages of `requirements.txt` into it (it installs Debian's python3-venv first where `python3 -m venv` fails). While make runs, `build/venv/bin` comes first on PATH, so the benches' `python3` commands run in it.

| Command | What it does |
|---|---|
| `make loop` | runs the transistor loop at the typical corner and prints its lock figures (about an hour of CPU) |
| `make test` | runs the unit tests, then `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |

`bash .ci/run` does the same as `make test` on a fresh machine, and `bash .ci/run unit` stops after the unit tests. `make qvco` runs the oscillator bench at the typical corner, `make plots` redraws the plots in `doc/` from the last `make test`, and `make crossings` runs the short block benches at the crossings of the specification's ranges (slow and cold, fast and hot at 1.14 V, resistors against capacitors), outside CI.

## Sign-off

`signoff/qpll.toml` includes the locked limits in `signoff/qpll.limits.toml`, lists every leaf block, and defines the benches. The three corners run side by side. Every deck except the divider's selects ngspice's KLU solver, and the loop decks let the time step grow to its 2 ps limit, because the default sparse solver and truncation control took the sign-off run past CI's time limit (see `doc/failures.rst`). The divider deck keeps the sparse solver, because its operating point failed with KLU at tt and ff_cold.

| Bench | Deck | What it runs |
|---|---|---|
| loop | `benches/loop_run.py` with `loop_calibrate.sp`, `loop_main.sp` | calibration of band and preset vtune on the thermally preset transistor oscillator, then the whole transistor loop from a supply ramp, with heaters holding the HBT temperatures until the tail turns on after the bias has settled; at tt the held oscillator is read 28 ns after the tail turns on and the preset is moved onto 10 GHz with the calibration's gain, and the loop closes on a ready pump with the reference 110 ps behind fb for 30 reference cycles; at ss_hot and ff_cold the two-run scheme: a 100-cycle settling run with the oscillator and dividers behavioural (`benches/loop_settle.py`, `loop_settle.sp`), fitted to the calibration and the measured varactor load, then ten transistor cycles from the settled vtune |
| spur | `benches/spur_run.py` | the oscillator's gain measured at the corner, the transistor PFD, pump and filter locked on it with the banks' varactor load, and the vtune ripple at the reference and its harmonics as FM sidebands |
| qvco | `benches/qvco.sp` | QVCO with banks, pre-buffers and their real loads: 8 bands at vtune 0.3, 0.55 and 0.8 V, start-up order from rest and after a forced wrong-order start, device stress |
| startup | `benches/startup.sp` | oscillator with its 10 GHz loads from a supply ramp and the bias block: order of I and Q (tanks and sequence flop) from rest and after a Q-leading injection, in ten mismatch samples at tt |
| pump | `benches/pump.sp` | PFD, pump and filter from a supply ramp: replica settling and ready, held up and down currents at vcp 0.3, 0.55 and 0.8 V, static offset in lock, and a phase sweep through zero into the loop filter at vcp 0.37, 0.55 and 0.75 V for the charge gain on short pulses |
| vtune_mon | `benches/vtune_mon.sp` | window monitor trip points |
| divider | `benches/divider.sp` | the divider chain from the bias block: ratio, Johnson state order and recovery from an illegal state, cml2cmos with its input stopped |
| seqflop | `benches/seqflop.sp` | sequence flop in both phase orders at nominal and minimum swing |
| gate | `benches/gate.sp` | output gate and buffer with 40 fF a side, parked and released at 8 clock phases |

Rows that are not met yet, and parts of the specification that are not built yet, stand in `signoff/pending` with their reasons. Every run prints them.

## Documents

- `doc/design_review.rst`: the review's failing cases and what covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/crossings.rst`: the short block benches at the crossings of the specification's ranges.
- `doc/tuning.png` and `doc/lock.png`: tuning curves and lock transients (schematic), drawn by `tools/plots.py` from the sign-off run of commit 1d30ff6.
