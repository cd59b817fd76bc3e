# grove-quadra

grove-quadra is a quadrature clock PLL for IHP SG13G2. It multiplies a 312.5 MHz reference by 32 and delivers I, Q, Ib and Qb at 9.8 to 10.2 GHz to the quarter-rate serializer of a 40 Gb/s transmitter. The oscillator is a transformer-coupled quadrature VCO on npn13G2: two tail-biased LC oscillators share one tail, and each primary coil drives the other oscillator's emitters through a 2:1 secondary, so there are no coupling transistors. The oscillator, dividers and output stages run from vcc = 2.5 V, the phase detector, pump, filter, bias and TSPC divider from vdd = 1.2 V.

```
 ref 312.5M ─► pfd (+ lock sampler) ─up/dn─► cp ─► lpf ─vtune─► qvco_osc: qvco + 2 xfmr + 2 qvco_bank + 2 prebuf
                  ▲ fb                        ▲ iref       │            │ I (cki)                │ Q (ckq)
                  │                         bias ─vbt─► all HBT tails    │                        │
               tspc_div8 ◄─ cml2cmos ◄─ cml_div2_5g ◄─ cml_div2 ◄───────┤        cml_div2_dummy ◄┤
                                         seq_flop (I samples Q) ◄────────┴────────────────────────┤
                  vtune_mon (0.3 V, 0.8 V)   out_gate + cml_buf ──► out_i out_ib    out_gate + cml_buf ──► out_q out_qb
```

Every leaf block is one hand-written SPICE subcircuit in `blocks/`, on the kit's devices, with the reason for each size beside the device. `blocks/qvco_osc.spice` and `blocks/qpll_top.spice` wire the leaves together and are included by the benches. Coils and transformers are pi models with a Q of 10 in `blocks/xfmr.spice`, because the kit has no inductor model.

## Results

Every figure below comes from schematic simulation (junction areas from the kit's defaults, wire loads estimated). None comes from an extracted layout. The run that made it is named in the last column.

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| Lock phase error, worst of the last 8 reference cycles | 979 ps (not locked) | 118 ps | not finished | 20 ps | loop |
| Phase error the run starts from | 110 ps | 141 ps | not finished | at least 100 ps | loop |
| Mean phase error over the last 8 cycles (static offset) | -740 ps | +90 ps | not finished | | loop |
| Power, both supplies, locked, outputs loaded | 81.6 mW (not locked) | | | 100 mW at tt | loop |
| Band and preset vtune chosen by the bench | 4, 0.565 V | 5, 0.682 V | 3, 0.405 V | | loop (calibration) |
| Oscillator gain between 0.45 and 0.65 V | 1.48 GHz/V | 1.74 GHz/V | 1.47 GHz/V | | loop (calibration) |
| Loop bench run time | 45 min (main run only) | 32 min (main run only) | over 38 min (main run only) | 30 min planned | loop |
| Lowest frequency, band 0 at 0.3 V | 9.02 GHz | 8.60 GHz | 9.43 GHz | at most 9.8 GHz | qvco |
| Highest frequency, band 7 at 0.8 V | 10.97 GHz | 10.55 GHz | 11.49 GHz | at least 10.2 GHz | qvco |
| Least overlap of adjacent bands | 74.9 % | 50.3 % | 76 % | at least 20 % | qvco |
| Largest voltage across an sg13_lv tank device | 1.311 V | 1.255 V | 1.43 V | 1.32 V | qvco |
| I leads Q from rest, after the sweep and after a forced wrong start | yes | yes | no | yes | qvco |
| Pump up/down mismatch, vcp 0.3 to 0.8 V | 0.20 % | no figure | no figure | 1 % | pump |
| Pump static offset at vcp 0.55 V | -6.6 ps | no figure | no figure | 5 ps | pump |
| Pump current (trim 01) | 112 uA | no figure | no figure | | pump |
| Phase orders the sequence flop reads | 2 | 2 | 2 | 2 | seqflop |
| Narrowest output pulse while parking or releasing | 48.96 % | 48.30 % | 49.33 % | at least 40 % | gate |

The loop figures come from the loop bench's main run at the band and preset that the bench's own calibration chose in a sign-off run, repeated on its own because that sign-off run stopped the loop bench at its former 60 minute limit. At ss_hot the loop was still pulling vtune upward (0.86 V) after 24 cycles, so it is not locked there. The ff_cold oscillator figures (overlap, range, stress, order) are those of the oscillator's own first run of `benches/qvco.sp` on the same circuit. The pump bench does not reach an operating point at ss_hot and ff_cold since the bias start-up was changed (see `doc/failures.rst`). The oscillator gain in the loop calibration is the local slope at mid window, which is larger than the 0.6 to 0.95 GHz/V that the qvco bench reads between the window ends, so the loop runs with more bandwidth and less margin than designed.

The start-up sequencer, band search and lock detector are not written yet. In the loop run their outputs (band code, pump enable, preset, trim, tail enable, gate enable) are driven by the testbench through 1 kOhm at the values the sequencer would hold in lock, and the band and preset voltage are found by the bench's own calibration run at the corner.

## Using it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), Python 3 with the packages in `requirements.txt`, and the `signoff` command. `signoff` is the project's sign-off tool: only a run whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, then runs the transistor loop at the typical corner and prints its lock figures (about 45 minutes of CPU) |
| `make test` | installs the Python packages, runs the unit tests, then `signoff run` whole on every configuration in `signoff/` and prints `signoff/pending` |

`make qvco` runs the oscillator bench at the typical corner, and `make plots` redraws the two plots in `doc/` from the last runs.

## Sign-off

`signoff/qpll.toml` includes the locked limits in `signoff/qpll.limits.toml`, lists every leaf block, and defines the benches:

| Bench | Deck | What it runs |
|---|---|---|
| loop | `benches/loop_run.py` | a two-level vtune calibration on the 10 GHz blocks that picks the band and the preset voltage, then the whole transistor loop, started from a supply ramp with the tail released at 18 ns and vtune held at the preset until the loop closes, from the preset with the reference placed 120 ps ahead of fb, for 24 reference cycles |
| qvco | `benches/qvco.sp` | QVCO with banks, pre-buffers and their real loads: 8 bands at vtune 0.3, 0.55 and 0.8 V, start-up order from rest and after a forced wrong-order start, device stress |
| pump | `benches/pump.sp` | PFD, pump, filter, bias and window monitor: pump currents and mismatch over vcp, static offset, reset pulse, lock window, bias figures |
| seqflop | `benches/seqflop.sp` | sequence flop in both phase orders at nominal and minimum swing |
| gate | `benches/gate.sp` | output gate and buffer with 40 fF a side, parked and released at 8 clock phases |

Rows that are not met yet, and parts of the specification that are not built yet, stand in `signoff/pending` with their reasons. Every run prints them.

## Documents

- `doc/design_review.rst`: the review's failing cases and what covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
