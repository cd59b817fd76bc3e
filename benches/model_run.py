#!/usr/bin/env python3
"""Loop model run at one corner"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import fit  # noqa: E402
import tail_cells  # noqa: E402

# Block decks, run in series in this order. order, osc and kvco are all the tuning deck: order starts
# a few points in the wrong order, osc surveys every band, kvco adds the levels for the gain in each
# band that can lock.
DECKS = ("ac", "mon", "div", "trim", "pump", "amp", "order", "osc", "kvco")
TUNING_DECKS = ("order", "osc", "kvco")
TUNING_CODE = 4
FORCED_RUN = {"inject": 1, "tstop": 8.5e-9}
TUNING_RUN = {"inject": 0}

# Length of a tuning run from the directed start. At ss_hot band 0 at 0.35 V settles its swing by
# 3 ns at code 5 but its frequency still moves 8 MHz between the two read windows of a 5 ns run, and
# 1 MHz in a 6 ns run.
TUNING_STOP = {"tt": 5e-9, "ss_hot": 6e-9, "ff_cold": 5e-9}

# HBT temperature rise in K of the core and tail, the mean at the end of the survey's runs at each
# corner's calibrated code (3 at tt, 5 at ss_hot, 2 at ff_cold). The fit checks that every point has
# stopped drifting.
THERMAL = {
    "tt": {"t_core": 8.57, "t_tail": 2.37},
    "ss_hot": {"t_core": 9.63, "t_tail": 1.65},
    "ff_cold": {"t_core": 8.27, "t_tail": 3.15},
}

# Figures of the run and how the worst of several cases is taken
FIGURES = {
    "lock_time_us": max,
    "bandwidth_mhz": None,
    "phase_margin_deg": min,
    "lor_flag_periods": max,
    "i_leads_q_pct": min,
    "jitter_ps": max,
}
SOURCES = {
    "lock_time_us": "scenarios",
    "lor_flag_periods": "scenarios",
    "i_leads_q_pct": "scenarios",
    "bandwidth_mhz": "linear",
    "phase_margin_deg": "linear",
    "jitter_ps": "noise",
}
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eEinfa]+)\s*$")


class RunError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"missing environment {', '.join(missing)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def set_params(deck, values):
    """Replace parameter values on the deck's .param lines; every name must be there exactly once."""
    for name, value in values.items():
        pattern = rf"(?im)^(\.param\b[^\n]*?\b{re.escape(name)}=)(\S+)"
        deck, count = re.subn(pattern, lambda match: match[1] + f"{value:.6g}", deck)
        if count != 1:
            raise RunError(f"parameter {name} found {count} times in the deck")
    return deck


def resolve_includes(deck, header, netlist):
    """Point the deck's includes at the corner's header and netlist and at the blocks."""
    def replace(match):
        target = match[1]
        if target == "header.spice":
            return f".include {header}"
        if target == "netlist.spice":
            return f".include {netlist}"
        path = ROOT / target
        if not path.is_file():
            raise RunError(f"include {target} not found")
        return f".include {path}"
    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", replace, deck)


def deck_values(name, corner, code=TUNING_CODE):
    values = {}
    if name in ("amp",) + TUNING_DECKS:
        values.update(THERMAL.get(corner, THERMAL["tt"]))
    if name in TUNING_DECKS:
        values.update({f"tail_code{bit}": (code >> bit) & 1 for bit in range(3)})
        values.update(FORCED_RUN if name == "order" else dict(TUNING_RUN, tstop=TUNING_STOP.get(corner, 5e-9)))
    return values


def expand_points(deck, points):
    """Repeat the deck's point block once for each (band, vtune)."""
    begin, end = "* point begin\n", "* point end\n"
    if deck.count(begin) != 1 or deck.count(end) != 1:
        raise RunError("the tuning deck needs one point block")
    head, rest = deck.split(begin)
    template, tail = rest.split(end)
    blocks = []
    for index, (band, vtune) in enumerate(points):
        block = template.replace("INDEX", str(index)).replace("BAND", str(band)).replace("VT", f"{vtune:.2f}")
        for bit in range(3):
            block = block.replace(f"BIT{bit}", str((band >> bit) & 1))
        blocks.append(f"* point {index}: band {band} at {vtune:.2f} V\n" + block)
    return head + "\n".join(blocks) + tail


def simulate(folder, name, values, points=None):
    deck_name = "osc" if name in TUNING_DECKS else name
    deck = (ROOT / "benches" / f"model_{deck_name}.sp").read_text()
    deck = set_params(deck, values)
    if points is not None:
        deck = expand_points(deck, points)
    deck = tail_cells.substitute(deck)
    deck = resolve_includes(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    (run_folder / "run.sp").write_text(deck)
    if points is not None:
        (run_folder / "points.json").write_text(json.dumps([list(point) for point in points]) + "\n")
        print(f"model_run: deck {name}: {len(points)} oscillator runs", flush=True)
    print(f"model_run: deck {name} " + " ".join(f"{key}={value:.6g}" for key, value in values.items()),
          flush=True)

    began = time.time()
    with open(run_folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    seconds = time.time() - began
    text = (run_folder / "run.log").read_text(errors="replace")
    failed = status != 0 or re.search(r"simulation\(s\) aborted|Transient solution failed|"
                                      r"doAnalyses: .*(?:error|failed)|^Error:", text, re.MULTILINE)
    if failed:
        tail = "\n".join(text.splitlines()[-15:])
        raise RunError(f"ngspice failed in deck {name}\n{tail}")
    print(f"model_run: deck {name} took {seconds / 60:.2f} minutes", flush=True)
    return seconds


def tuning_code(folder):
    """The tail code at which the sequencer stops, for the tuning decks."""
    try:
        table = fit.reduce_amplitude(str(folder))
    except fit.AmplitudeError as error:
        print(f"model_run: amplitude: {error}; the tuning decks run at code {TUNING_CODE}", flush=True)
        return TUNING_CODE
    code = fit.calibrated_code(table)
    print(f"model_run: amplitude: amp_low first at tail code {code}, where the tuning decks run", flush=True)
    return code


def figures_in(text):
    """Every name = number line of a script's output, as lists of values by name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                found.setdefault(match[1], []).append(float(match[2]))
            except ValueError:
                raise RunError(f"unreadable figure line: {line.strip()}") from None
    return found


def step(name, command, passing=(0,)):
    """Run one script of the chain, echo its output and return its figures and exit status.

    A status outside passing fails the step; the others are returned for the caller to judge.
    """
    script = ROOT / command[1]
    if not script.is_file():
        raise RunError(f"step {name}: {command[1]} does not exist yet")
    print(f"model_run: step {name}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        print(f"  {name}: {line}")
    for line in result.stderr.splitlines():
        print(f"  {name}: {line}", file=sys.stderr)
    sys.stdout.flush()
    if result.returncode not in passing:
        raise RunError(f"step {name} exited with {result.returncode}")
    return figures_in(result.stdout), result.returncode


def worst(name, values):
    if not values:
        raise RunError(f"no {name} in the output of step {SOURCES[name]}")
    if any(value != value for value in values):
        raise RunError(f"{name} is not a number")
    pick = FIGURES[name]
    if pick is None:
        if len(values) != 1:
            raise RunError(f"{name} printed {len(values)} times by step {SOURCES[name]}")
        return values[0]
    return pick(values)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--decks", default=",".join(DECKS), help="comma-separated decks to run")
    args = parser.parse_args(argv)
    decks = [name for name in args.decks.split(",") if name]
    unknown = [name for name in decks if name not in DECKS]
    if unknown:
        parser.error(f"unknown decks {', '.join(unknown)}")

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    failures = []
    figures = {}
    code = TUNING_CODE
    try:
        folder = environment()
        seconds = 0.0
        for name in decks:
            points = None
            if name == "order":
                points = list(fit.OSC_ORDER)
            elif name == "osc":
                points = list(fit.OSC_SURVEY)
            elif name == "kvco":
                points = fit.gain_points(fit.reduce_oscillator(str(folder / "osc"))["measured"])
                if not points:
                    print("model_run: deck kvco: no band but band 4 can lock, so no further runs", flush=True)
                    continue
            seconds += simulate(folder, name, deck_values(name, corner, code), points)
            if name == "amp":
                code = tuning_code(folder / "amp")
        print(f"model_run: block decks took {seconds / 60:.2f} minutes of one core at {corner}", flush=True)
    except (RunError, fit.FitError) as error:
        print(f"model_run: error: {error}", file=sys.stderr)
        return 1

    # Fit the block results, which every later step reads
    params = folder / "params.json"
    try:
        _, status = step("fit", ["python3", "model/fit.py", "--runs", str(folder), "--corner", corner,
                                 "--out", str(params)], passing=(0, fit.AMPLITUDE_FAILED))
        if status == fit.AMPLITUDE_FAILED:
            print("model_run: error: the amplitude fit failed; the model runs on the measured table to show"
                  " its figures", file=sys.stderr, flush=True)
            failures.append("amplitude")
        if not params.is_file():
            raise RunError("the fit wrote no params.json")
        residual = json.loads(params.read_text())["vco"]["lc_fit"]["residual_hz"]
        print(f"lc_fit_residual_mhz = {residual / 1e6:.3f}", flush=True)
    except (RunError, OSError, ValueError, KeyError) as error:
        print(f"model_run: error: {error}", file=sys.stderr)
        return 1

    # Run the model chain; a step that fails or is missing fails the run, the others still print
    chain = {
        "scenarios": ["python3", "model/rnm/scenarios.py", "--params", str(params), "--logic", "logic",
                      "--out", str(folder / "scenarios")],
        "linear": ["python3", "model/loop_linear.py", "--params", str(params)],
        "noise": ["python3", "model/noise_budget.py", "--params", str(params), "--out", str(folder / "noise"),
                  "--plot", str(folder / "noise" / "phase_noise.png")],
    }
    # A scenario run whose only faults are failing cases (status 1 after its figures) keeps them
    outputs = {}
    for name, command in chain.items():
        try:
            found, status = step(name, command, passing=(0, 1) if name == "scenarios" else (0,))
        except RunError as error:
            print(f"model_run: error: {error}", file=sys.stderr)
            failures.append(name)
            continue
        if status != 0:
            if not all(key in found for key, source in SOURCES.items() if source == name):
                print(f"model_run: error: step {name} exited with {status}", file=sys.stderr)
                failures.append(name)
                continue
            print(f"model_run: error: step {name} printed its figures and failed cases", file=sys.stderr)
            failures.append(name)
        outputs[name] = found

    # Print each figure once, as the worst over its cases
    for name, source in SOURCES.items():
        if source not in outputs:
            continue
        try:
            figures[name] = worst(name, outputs[source].get(name, []))
        except RunError as error:
            print(f"model_run: error: {error}", file=sys.stderr)
            failures.append(name)
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    sys.stdout.flush()
    if failures:
        print(f"model_run: failed: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
