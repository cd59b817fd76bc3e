#!/usr/bin/env python3
"""Loop model on the transistor run's phase step"""

import argparse
import copy
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model" / "rnm"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import loop_linear  # noqa: E402
import measure  # noqa: E402
import model_run  # noqa: E402
import params_svh  # noqa: E402
import step_compare  # noqa: E402

# Block decks of the model bench that the step run needs; the oscillator comes from the loop's own calibration
BLOCK_DECKS = ("ac", "mon", "div", "trim", "pump")

VCO_VOLTS = (0.30, 0.35, 0.45, 0.55, 0.65, 0.75, 0.80)
EDGE = re.compile(r"^EDGE (ref|fb) ([-+0-9.eE]+)$")


class StepError(Exception):
    pass


def measure_blocks(folder):
    """Pump, phase detector, filter, vtune load, monitor and divider at the corner, as the model bench fits them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in BLOCK_DECKS:
        model_run.simulate(folder, name, {})
    pump = fit.reduce_pump(str(folder / "pump"), str(folder / "trim"))
    loads, filter_values = fit.reduce_ac(str(folder / "ac"))
    monitor = fit.reduce_monitor(str(folder / "mon"))
    divider = fit.reduce_divider(str(folder / "div"))

    # The amplitude, tail, start-up order and band settling are inert here, because the step run never
    # changes the band or the tail code, so they are written as plain placeholders and never read back.
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "source": "schematic",
        "pump": {key: pump[key] for key in ("icp_up_a", "icp_dn_a", "trim_ratio", "static_offset_s", "ready_s")},
        "pfd": {"reset_pulse_s": pump["reset_pulse_s"], "window_s": pump["window_s"]},
        "filter": {key: filter_values[key] for key in ("r1", "c1", "c2", "r3", "c3")},
        "vtune_load": loads,
        "vco": {"amplitude_v": 1.0, "tail_a": 1.0, "i_leads_after_wrong_start": 1, "settle_s": 1e-9},
        "divider": {"delay_s": divider["delay_s"]},
        "monitor": {"trip_low_v": monitor["trip_low_v"], "trip_high_v": monitor["trip_high_v"]},
        "reference": {"freq_hz": fit.REFERENCE_HZ},
    }


def line_frequency(points, vtune):
    """Frequency at vtune on the line through two calibration points, extended beyond them."""
    (v_low, f_low), (v_high, f_high) = sorted(points)
    if not v_high > v_low:
        raise StepError(f"the calibration points {points} do not span any vtune")
    return f_low + (vtune - v_low) * (f_high - f_low) / (v_high - v_low)


def step_params(base, band, vtune, frequency, kvco, start=None):
    """The corner's block parameters with the oscillator line that the loop bench measured.

    The line runs through frequency at vtune with the gain kvco, and every band gets it, since the
    run stays in one band. The preset is the loop bench's own start (vtune unless given), so the
    model holds the same frequency before the loop closes.
    """
    if not (kvco > 0 and frequency > 0):
        raise StepError(f"the oscillator line needs a positive gain and frequency, not {kvco} and {frequency}")
    params = copy.deepcopy(base)
    line = [frequency + kvco * (volts - vtune) for volts in VCO_VOLTS]
    params["vco"]["vtune_v"] = list(VCO_VOLTS)
    params["vco"]["freq_hz"] = [line for _ in range(8)]
    params["vco"]["thermal_shift_hz"] = 0.0
    start = vtune if start is None else start
    presets = list(params["pump"].get("preset_v", [start, 0.35, 0.75]))
    presets[0] = start
    params["pump"]["preset_v"] = presets
    params["note"] = (f"step run: band {band} line {frequency:.6e} Hz at {vtune:.5f} V, {kvco:.4e} Hz/V,"
                      f" start {start:.5f} V")
    return params


def linear_errors(loop, times, step, start_offset_hz, frequency=fit.REFERENCE_HZ * 32):
    """Phase error of the linear loop after a phase step from an oscillator start_offset_hz off.

    A fast start moves fb ahead by start_offset_hz / frequency every second until the loop acts, so
    it enters as a ramp beside the step: E(s) = (step / s - ramp / s^2) / (1 + G).
    """
    numerator = loop.forward_den
    denominator = loop_linear.polynomial_add(loop.forward_den, loop.gain * loop.forward_num)
    poles = np.roots(denominator)
    if np.any(poles.real >= 0):
        raise StepError("the linear loop is unstable at this lock point")
    by_s, rest = np.polydiv(numerator, [1.0, 0.0])
    by_s2, rest2 = np.polydiv(numerator, [1.0, 0.0, 0.0])
    if abs(rest2[-1]) + abs(rest2[-2] if len(rest2) > 1 else 0.0) > 1e-9 * np.max(np.abs(numerator)):
        raise StepError("the linear loop is not of type II")
    derivative = np.polyder(denominator)
    ramp = start_offset_hz / frequency
    residues = (step * np.polyval(by_s, poles) - ramp * np.polyval(by_s2, poles)) / np.polyval(derivative, poles)
    return np.real(np.exp(np.outer(np.asarray(times, dtype=float), poles)) @ residues)


def linear_loop(base, trim, vtune, kvco):
    """The linear loop at a lock point from the measured blocks, the trim and the local gain."""
    pump = base["pump"]
    icp = 0.5 * (pump["icp_up_a"] + pump["icp_dn_a"]) * pump["trim_ratio"][trim]
    try:
        load = loop_linear.load_from_params(base["vtune_load"], vtune)
    except loop_linear.ParamsError as error:
        raise StepError(str(error)) from None
    values = base["filter"]
    return loop_linear.Loop(icp, kvco, values["r1"], values["c1"], values["c2"], values["r3"], values["c3"], load)


def residue_beyond(loop, step, start_offset_hz, cycles, window=8, extra=60):
    """Worst error over the run's last window and over every later cycle, for a step of each sign."""
    period = 1.0 / fit.REFERENCE_HZ
    times = np.arange(cycles + extra + 1) * period
    rows = []
    for sign in (1, -1):
        errors = linear_errors(loop, times, sign * step, start_offset_hz)
        last = float(np.max(np.abs(errors[cycles - window + 1: cycles + 1])))
        later = float(np.max(np.abs(errors[cycles + 1:])))
        rows.append((sign * step, last, later, errors))
    return rows


def read_edges(text):
    """Rising ref and fb edges in s from the testbench's EDGE lines."""
    edges = {"ref": [], "fb": []}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("EDGE"):
            match = EDGE.match(line)
            if not match:
                raise StepError(f"garbled edge line: {line!r}")
            edges[match.group(1)].append(float(match.group(2)) * 1e-12)
        elif line == "STEP end":
            ended = True
    if not ended:
        raise StepError("the model run did not reach its end")
    return np.array(edges["ref"]), np.array(edges["fb"])


def reference_offset(fb_edges, first, start_error, period):
    """Offset of a free-running reference whose edge nearest `first` sits start_error before its fb edge.

    The phase error is fb minus ref, as the loop bench reads it.
    """
    if len(fb_edges) < 2:
        raise StepError("the open run gave fewer than two fb edges")
    candidates = fb_edges - start_error
    pick = candidates[np.argmin(np.abs(candidates - first))]
    if abs(pick - first) > period:
        raise StepError(f"no fb edge near {first * 1e9:.3f} ns")
    return pick, pick % period


def compile_model(folder, params):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "params.json", "w") as handle:
        json.dump(params, handle, indent=1)
    params_svh.write_svh(str(folder / "params.json"), str(folder / "model_params.svh"))
    sources = sorted(str(path) for path in (ROOT / "model" / "rnm").glob("rnm_*.sv"))
    sources += [str(ROOT / "model" / "rnm" / "qpll_model.sv"), str(ROOT / "benches" / "loop_step_tb.sv")]
    image = folder / "step.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image), *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise StepError("iverilog failed:\n" + result.stdout + result.stderr)
    return image


def run_model(folder, image, name, plusargs):
    print(f"loop_step: {name} run", flush=True)
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StepError(f"vvp exited with {result.returncode} in the {name} run")
    return result.stdout


def model_errors(folder, params, band, trim, tail_on, close, first, start_error, cycles):
    """Phase errors of the model from the step at `first`, one a reference cycle.

    The model releases its preset and enables the pump at `close`.
    """
    image = compile_model(folder, params)
    period = 1.0 / params["reference"]["freq_hz"]
    stop = first + (cycles + 2.5) * period
    # Start every filter node at the preset, as the transistor bench holds them
    common = [f"+rnm_start_vtune={params['pump']['preset_v'][0]:.6f}", f"+band={band}", f"+trim={trim}",
              f"+tail_on_ns={tail_on * 1e9:.6f}", f"+quiet_ns={close * 1e9:.6f}", f"+stop_ns={stop * 1e9:.6f}"]

    # Find the offset from the open loop, whose fb edges the closed run shares until it closes
    text = run_model(folder, image, "open", common + ["+closed=0", f"+ref_offset_ns={period * 1e9 / 2:.6f}"])
    _, fb_edges = read_edges(text)
    fb_edges = fb_edges[fb_edges > first - period / 2]
    start, offset = reference_offset(fb_edges, first, start_error, period)

    text = run_model(folder, image, "closed", common + ["+closed=1", f"+ref_offset_ns={offset * 1e9:.6f}"])
    ref_edges, fb_edges = read_edges(text)
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    keep = times > start - period / 2
    times, errors = times[keep], errors[keep]
    if len(errors) < cycles + 1 or abs(times[0] - start) > 1e-12:
        raise StepError(f"the closed run gave {len(errors)} cycles from {times[0] * 1e9:.3f} ns,"
                        f" expected {cycles + 1} from {start * 1e9:.3f} ns")
    with open(folder / "phase_errors.csv", "w") as handle:
        handle.write("cycle,time_ns,error_ps\n")
        for cycle, (time, error) in enumerate(zip(times, errors)):
            handle.write(f"{cycle},{time * 1e9:.6f},{error * 1e12:.4f}\n")
    return errors * 1e12


def check_close(first, close, period):
    """The close must fall after the step's first reference edge and before the next one."""
    if not first < close < first + period:
        raise StepError(f"the model would close at {close * 1e9:.3f} ns, outside the cycle after the step's"
                        f" first reference edge at {first * 1e9:.3f} ns")


def compare(folder, base, transistor_csv, band, trim, vtune, frequency, kvco, tail_on, close, cycles, start=None):
    """step_error_pct of the model on the transistor run's step, printed with its run.

    The model closes at the transistor deck's own enable time `close`, which comes after the step's
    first reference edge and before the next one.
    """
    _, transistor = step_compare.read_errors(transistor_csv)
    times = np.loadtxt(transistor_csv, delimiter=",", skiprows=1, usecols=1, ndmin=1) * 1e-9
    check_close(times[0], close, 1.0 / base["reference"]["freq_hz"])
    params = step_params(base, band, vtune, frequency, kvco, start)
    model = model_errors(Path(folder), params, band, trim, tail_on, close, times[0], transistor[0] * 1e-12, cycles)
    for cycle in range(cycles + 1):
        print(f"loop_step: cycle {cycle:2d} transistors {transistor[cycle]:9.3f} ps, model {model[cycle]:9.3f} ps",
              flush=True)
    percent, worst = step_compare.step_error_pct(transistor, model, cycles)
    print(f"loop_step: largest gap at cycle {worst}, {percent:.2f} % of the {abs(transistor[0]):.1f} ps step",
          flush=True)
    return percent


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True, help="the corner's params.json")
    parser.add_argument("--transistor", required=True, help="phase_errors.csv of the transistor run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--trim", type=int, required=True, choices=range(4))
    parser.add_argument("--vtune", type=float, required=True, help="preset in V")
    parser.add_argument("--frequency", type=float, required=True, help="held frequency at the preset in Hz")
    parser.add_argument("--start", type=float, help="vtune the loop starts from in V, when the preset was corrected")
    parser.add_argument("--kvco", type=float, required=True, help="Hz/V")
    parser.add_argument("--tail-on", type=float, required=True, help="s")
    parser.add_argument("--close", type=float, required=True, help="the transistor deck's enable time in s")
    parser.add_argument("--cycles", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.params) as handle:
            base = json.load(handle)
        percent = compare(args.out, base, args.transistor, args.band, args.trim, args.vtune, args.frequency, args.kvco,
                          args.tail_on, args.close, args.cycles, args.start)
    except (OSError, ValueError, KeyError, StepError, step_compare.CompareError, measure.MeasureError,
            params_svh.ParamsError) as error:
        print(f"loop_step: error: {error}", file=sys.stderr)
        return 1
    print(f"step_error_pct = {percent:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
