#!/usr/bin/env python3
"""Loop model run at one corner"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import fit  # noqa: E402
import tail_cells  # noqa: E402

# Block decks. order, osc, kvco and band are all the tuning deck: order starts a few survey points
# in the wrong order at their measured frequency, osc surveys every band, kvco adds the levels for
# the gain in each band that can lock, and band steps the bank code on a running oscillator.
DECKS = ("ac", "mon", "div", "trim", "pump", "amp", "order", "osc", "kvco", "band")
TUNING_DECKS = ("order", "osc", "kvco", "band")
AFTER_SURVEY = ("order", "kvco")
FORCED_RUN = {"inject": 1, "tstop": 8.5e-9}
TUNING_RUN = {"inject": 0}
NOMINAL_HZ = 10e9

# Band step: band 4 to band 3 at mid window, which turns every bank bit over, at the fit's time and
# run length for the corner
BAND_STEP = (4, 0.55, 3)

# A deck whose failure fails only the figures that it feeds; the rest of the model still runs. The
# order deck gives the recovery after a wrong start, which only the start-up order reads, and the
# band step the bank's settling, which the band search reads.
FEEDS = {"order": ("i_leads_q_pct",), "band": ("lock_time_us",)}

# Two decks run side by side, each ngspice on one thread, the longest part first. The survey and the
# gain runs are split into two interleaved parts, which write their points into the same folder, so
# that neither the survey nor kvco, which waits for it, runs alone at the end. Minutes of one core at
# tt on a shared machine.
WORKERS = 2
SPLIT_DECKS = {"osc": 2, "kvco": 2}
DECK_MINUTES = {"ac": 0.04, "mon": 0.05, "div": 0.46, "trim": 0.54, "pump": 1.16, "amp": 5.85,
                "order": 2.06, "osc": 10.9, "kvco": 2.67, "band": 2.74}

# Length of a tuning run from the directed start. At ss_hot band 0 at 0.35 V settles its swing by
# 3 ns at code 5 but its frequency still moves 8 MHz between the two read windows of a 5 ns run, and
# 1 MHz in a 6 ns run.
TUNING_STOP = {"tt": 5e-9, "ss_hot": 6e-9, "ff_cold": 5e-9}

# Tail code at which the calibration stops at each corner (amp_low first high), and the HBT
# temperature rise in K of the core and tail there, the mean at the end of the survey's runs. The
# tuning decks start at this code beside the amplitude deck; the amplitude deck must confirm it, or
# they run again at the code it measured. The fit checks that every point has stopped drifting.
CALIBRATED_CODE = {"tt": 3, "ss_hot": 5, "ff_cold": 2}
TUNING_CODE = 4
THERMAL = {
    "tt": {"t_core": 8.57, "t_tail": 2.37},
    "ss_hot": {"t_core": 9.63, "t_tail": 1.65},
    "ff_cold": {"t_core": 8.27, "t_tail": 3.15},
}

# Amplitude deck slots in ns. Code 0 holds the start-up. amp_low first reads high at the calibrated
# code, and amp_high one code above it at ss_hot and two above at tt and ff_cold, up to 6.3 ns after
# the step (amp_high at ss_hot). Those codes get long slots, and so does the code below the
# calibrated one, so that every flag rises within its own code's slot after a slot long enough to
# have shown a flag of its own. Every other code settles its swing to 0.2 % within 2 ns of its step
# and is read after 3 ns.
AMP_START = 5
AMP_BEFORE = 8
AMP_AROUND = 10
AMP_HIGH = 8
AMP_OTHER = 3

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


def amplitude_slots(code):
    """Slot length in ns of each tail code in the amplitude deck, long around the calibrated code."""
    lengths = []
    for step in range(fit.CODES):
        length = AMP_START if step == 0 else AMP_OTHER
        if step == code - 1:
            length = max(length, AMP_BEFORE)
        if step in (code, code + 1):
            length = max(length, AMP_AROUND)
        if step == code + 2:
            length = max(length, AMP_HIGH)
        lengths.append(length)
    return lengths


def deck_values(name, corner, code=None):
    if code is None:
        code = CALIBRATED_CODE.get(corner, TUNING_CODE)
    values = {}
    if name in ("amp",) + TUNING_DECKS:
        values.update(THERMAL.get(corner, THERMAL["tt"]))
    if name == "amp":
        end = 0.0
        for step, length in enumerate(amplitude_slots(code)):
            end += length * 1e-9
            values["tstop" if step == fit.CODES - 1 else f"end{step}"] = end
    if name in TUNING_DECKS:
        values.update({f"tail_code{bit}": (code >> bit) & 1 for bit in range(3)})
        if name == "order":
            values.update(FORCED_RUN)
        elif name == "band":
            step_at = fit.band_step_at(corner)
            values.update(TUNING_RUN, tstep=step_at, tstop=step_at + fit.BAND_STEP_RUN)
        else:
            values.update(TUNING_RUN, tstop=TUNING_STOP.get(corner, 5e-9))
    return values


def expand_points(deck, points, indices=None, frequencies=None):
    """Repeat the deck's point block once for each (band, vtune), numbered by indices.

    A point (band, vtune, new_band) steps the bank code to new_band at the deck's tstep. frequencies
    gives the injection's frequency of each point by (band, vtune); a point without one runs at the
    deck's nominal, where nothing is injected.
    """
    begin, end = "* point begin\n", "* point end\n"
    if deck.count(begin) != 1 or deck.count(end) != 1:
        raise RunError("the tuning deck needs one point block")
    head, rest = deck.split(begin)
    template, tail = rest.split(end)
    blocks = []
    for index, point in zip(indices or range(len(points)), points):
        band, vtune = point[:2]
        after = point[2] if len(point) > 2 else band
        freq = (frequencies or {}).get((band, round(vtune, 6)), NOMINAL_HZ)
        block = template.replace("INDEX", str(index)).replace("BAND", str(band)).replace("VT", f"{vtune:.2f}")
        block = block.replace("FINJ", f"{freq:.6g}")
        for bit in range(3):
            block = block.replace(f"STEP{bit}", str((after >> bit) & 1)).replace(f"BIT{bit}", str((band >> bit) & 1))
        step = f", stepped to band {after}" if after != band else ""
        blocks.append(f"* point {index}: band {band} at {vtune:.2f} V{step}\n" + block)
    return head + "\n".join(blocks) + tail


# ngspice runs under way, so that a failing deck can stop the other
RUNNING = {}
PRINTING = threading.Lock()


def say(text, stream=sys.stdout):
    with PRINTING:
        print(text, file=stream, flush=True)


def simulate(folder, name, values, points=None, part=(0, 1), frequencies=None):
    """Run one block deck, or for a tuning deck one of its parts, and return its seconds."""
    deck_name = "osc" if name in TUNING_DECKS else name
    label = name if part[1] == 1 else f"{name} part {part[0] + 1} of {part[1]}"
    stem = "run" if part[1] == 1 else f"run_{part[0] + 1}"
    deck = (ROOT / "benches" / f"model_{deck_name}.sp").read_text()
    deck = set_params(deck, values)
    if points is not None:
        indices = list(range(part[0], len(points), part[1]))
        deck = expand_points(deck, [points[index] for index in indices], indices, frequencies)
    deck = tail_cells.substitute(deck)
    deck = resolve_includes(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    (run_folder / f"{stem}.sp").write_text(deck)
    if points is not None:
        say(f"model_run: deck {label}: {len(indices)} oscillator runs")
    say(f"model_run: deck {label} " + " ".join(f"{key}={value:.6g}" for key, value in values.items()))

    began = time.time()
    with open(run_folder / f"{stem}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{stem}.sp"], cwd=run_folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        RUNNING[label] = process
        try:
            status = process.wait()
        finally:
            RUNNING.pop(label, None)
    seconds = time.time() - began
    text = (run_folder / f"{stem}.log").read_text(errors="replace")
    failed = status != 0 or re.search(r"simulation\(s\) aborted|Transient solution failed|"
                                      r"doAnalyses: .*(?:error|failed)|^Error:", text, re.MULTILINE)
    if failed:
        raise RunError(f"ngspice failed in deck {label} ({failure_cause(text)}), see {run_folder / stem}.log")
    say(f"model_run: deck {label} took {seconds / 60:.2f} minutes")
    return seconds


def failure_cause(text):
    """A short cause of an ngspice failure, in words that do not repeat ngspice's own error lines."""
    if re.search(r"(?i)timestep too small", text):
        return "its time step fell below the minimum"
    if re.search(r"(?i)gmin stepping failed|source stepping failed|no convergence in the operating point|"
                 r"op point.*not converge|dc solution failed", text):
        return "no operating point"
    return "see its log"


def stop_running():
    for process in list(RUNNING.values()):
        process.terminate()
    for process in list(RUNNING.values()):
        process.wait()


def measured_code(folder):
    """The tail code at which the sequencer stops, from the amplitude deck, or None if it cannot tell."""
    try:
        table = fit.reduce_amplitude(str(folder))
    except fit.FitError as error:
        say(f"model_run: amplitude: {error}")
        return None
    code = fit.calibrated_code(table)
    say(f"model_run: amplitude: amp_low first at tail code {code}")
    return code


def deck_points(folder, name):
    if name == "order":
        return list(fit.OSC_ORDER)
    if name == "osc":
        return list(fit.OSC_SURVEY)
    if name == "kvco":
        return fit.gain_points(fit.reduce_oscillator(str(folder / "osc"))["measured"])
    if name == "band":
        return [BAND_STEP]
    return None


def survey_frequencies(folder, points):
    """Measured survey frequency of each point by (band, vtune); a point the survey lacks fails."""
    found = {(band, round(vtune, 6)): freq for band, vtune, freq in fit.reduce_oscillator(str(folder / "osc"))["measured"]}
    missing = [(band, vtune) for band, vtune in points if (band, round(vtune, 6)) not in found]
    if missing:
        raise RunError("the survey has no " + ", ".join(f"band {band} at {vtune} V" for band, vtune in missing))
    return {(band, round(vtune, 6)): found[(band, round(vtune, 6))] for band, vtune in points}


def run_decks(folder, corner, decks, workers=WORKERS):
    """Run the block decks, workers at a time, and return the seconds each took and the decks of
    FEEDS that failed, with the reason.

    The tuning decks start at the corner's calibrated code. If the amplitude deck finds another, they
    run again at its code once the first round is over, in place of the first. The order and gain
    decks wait for the survey, whose frequencies and bands they take.
    """
    seconds = {}
    failed = {}
    rounds = [CALIBRATED_CODE.get(corner, TUNING_CODE)]
    first = True
    while rounds:
        code = rounds.pop(0)
        names = [name for name in decks if first or name in TUNING_DECKS]
        suffix = "" if first else f" at code {code}"
        first = False
        waiting = set(AFTER_SURVEY) & set(names) if "osc" in names else set()
        queue = sorted((name for name in names if name not in waiting),
                       key=lambda name: -DECK_MINUTES[name] / SPLIT_DECKS.get(name, 1))

        def submit(pool, name):
            """Submit a deck, or each part of a split tuning deck after writing its points."""
            points = deck_points(folder, name)
            if name == "kvco" and not points:
                say("model_run: deck kvco: no band but band 4 can lock, so no further runs")
                return {}
            frequencies = survey_frequencies(folder, points) if name == "order" else None
            if points is not None:
                (folder / name).mkdir(exist_ok=True)
                (folder / name / "points.json").write_text(json.dumps([list(point) for point in points]) + "\n")
            parts = SPLIT_DECKS.get(name, 1) if points is not None else 1
            values = deck_values(name, corner, code)
            return {pool.submit(simulate, folder, name, values, points, (part, parts), frequencies): (name, part)
                    for part in range(parts)}

        def fail_alone(name, error):
            """Keep a failure of a deck of FEEDS to the figures it feeds, or raise it."""
            if name not in FEEDS:
                raise error
            failed[name] = str(error)
            say(f"model_run: deck {name} failed, so {', '.join(FEEDS[name])} will have no figure: {error}")

        with ThreadPoolExecutor(workers) as pool:
            running = {}
            try:
                for name in queue:
                    running.update(submit(pool, name))
                while running:
                    done, _ = wait(running, return_when=FIRST_COMPLETED)
                    for future in done:
                        name, part = running.pop(future)
                        try:
                            seconds[f"{name} {part}{suffix}"] = future.result()
                            failed.pop(name, None)
                        except (RunError, fit.FitError) as error:
                            fail_alone(name, error)
                        if name == "osc" and waiting and "osc" not in (job for job, _ in running.values()):
                            for later in sorted(waiting, key=lambda deck: -DECK_MINUTES[deck]):
                                try:
                                    running.update(submit(pool, later))
                                except (RunError, fit.FitError) as error:
                                    fail_alone(later, error)
                        if name == "amp" and any(deck in decks for deck in TUNING_DECKS):
                            found = measured_code(folder / "amp")
                            if found is not None and found != code:
                                say(f"model_run: the tuning decks ran at tail code {code}; they run again at {found}")
                                rounds.append(found)
            except BaseException:
                for future in running:
                    future.cancel()
                stop_running()
                raise
    return seconds, failed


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
    say(f"model_run: step {name}: {' '.join(command)}")
    began = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with PRINTING:
        for line in result.stdout.splitlines():
            print(f"  {name}: {line}")
        for line in result.stderr.splitlines():
            print(f"  {name}: {line}", file=sys.stderr)
        print(f"model_run: step {name} took {(time.time() - began) / 60:.2f} minutes")
        sys.stdout.flush()
        sys.stderr.flush()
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


def withheld_figures(faults):
    """The figures that a failed deck of FEEDS leaves without a measured input, with the reason."""
    withheld = {}
    for deck, reason in faults.items():
        if deck not in FEEDS:
            raise RunError(f"the fit lists a fault of deck {deck}, which feeds no figure alone")
        for name in FEEDS[deck]:
            withheld[name] = f"deck {deck} failed: {reason}"
    return withheld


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
    began = time.time()
    try:
        folder = environment()
        seconds, failed = run_decks(folder, corner, decks)
        say(f"model_run: block decks took {(time.time() - began) / 60:.2f} minutes, {sum(seconds.values()) / 60:.2f}"
            f" minutes of one core, at {corner}")
    except (RunError, fit.FitError) as error:
        say(f"model_run: error: {error}", sys.stderr)
        return 1

    # Fit the block results, which every later step reads
    params = folder / "params.json"
    try:
        command = ["python3", "model/fit.py", "--runs", str(folder), "--corner", corner, "--out", str(params)]
        if failed:
            command += ["--failed", ",".join(sorted(failed))]
        _, status = step("fit", command, passing=(0, fit.AMPLITUDE_FAILED))
        if status == fit.AMPLITUDE_FAILED:
            print("model_run: error: the amplitude fit failed; the model runs on the measured table to show"
                  " its figures", file=sys.stderr, flush=True)
            failures.append("amplitude")
        if not params.is_file():
            raise RunError("the fit wrote no params.json")
        fitted = json.loads(params.read_text())
        residual = fitted["vco"]["lc_fit"]["residual_hz"]
        print(f"lc_fit_residual_mhz = {residual / 1e6:.3f}", flush=True)
        withheld = withheld_figures(fitted.get("faults", {}))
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
    # Run the three steps side by side. A scenario run whose only faults are failing cases (status 1
    # after its figures) keeps them.
    outputs = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        results = {name: pool.submit(step, name, chain[name], (0, 1) if name == "scenarios" else (0,))
                   for name in ("noise", "scenarios", "linear")}
    for name in chain:
        try:
            found, status = results[name].result()
        except RunError as error:
            say(f"model_run: error: {error}", sys.stderr)
            failures.append(name)
            continue
        if status != 0:
            if not all(key in found for key, source in SOURCES.items() if source == name):
                say(f"model_run: error: step {name} exited with {status}", sys.stderr)
                failures.append(name)
                continue
            say(f"model_run: error: step {name} printed its figures and failed cases", sys.stderr)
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
        if name in withheld and name in figures:
            print(f"model_run: {name} is not given, since {withheld[name]} (the model read {figures[name]:.6g})")
        elif name in figures:
            print(f"{name} = {figures[name]:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_run: {(time.time() - began) / 60:.2f} minutes wall, {(used.ru_utime + used.ru_stime) / 60:.2f}"
          f" minutes of CPU at {corner}")
    sys.stdout.flush()
    if failures:
        print(f"model_run: failed: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
