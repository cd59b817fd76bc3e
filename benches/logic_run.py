#!/usr/bin/env python3
"""Logic testbench run around the real-number models"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_cdc  # noqa: E402

MODEL = ROOT / "model" / "rnm"
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_params_tt_fitted.json"
TOP = "logic_tb"
END_MARKER = "logic_tb: end after"

# Case name, model build and extra plusargs, where "reach" stands for the reach cases' start reference
CASES = [
    ("lock_9g8", "typical", []),
    ("lock_10g0", "typical", []),
    ("lock_10g2", "typical", []),
    ("cal_fail_high", "typical", []),
    ("cal_fail_low", "typical", []),
    ("sequence_retry", "typical", []),
    ("sequence_fault", "typical", []),
    ("sequence_power_on", "typical", ["+rnm_wrong_first_start"]),
    ("sar_at_target", "typical", []),
    ("nearest_upper", "typical", []),
    ("nearest_lower", "typical", []),
    ("nearest_tie", "typical", []),
    ("band0_count", "typical", []),
    ("reach_short", "short_reach", ["reach"]),
    ("reach_at", "short_reach", ["reach"]),
    ("reach_past", "short_reach", ["reach"]),
    ("rail_acquire", "typical", []),
    ("rail_lock", "typical", []),
    ("phase_step", "typical", []),
    ("amplitude_slow", "amplitude_slow", []),
    ("amplitude_fast", "amplitude_fast", []),
    ("lor_short_0", "typical", []),
    ("lor_short_90", "typical", []),
    ("lor_short_180", "typical", []),
    ("lor_short_270", "typical", []),
    ("lor_long", "typical", []),
    ("lor_burst", "typical", []),
    ("lor_glitch", "typical", []),
    ("lor_reset", "typical", []),
    ("lor_kick", "typical", []),
    ("pump_off", "typical", []),
    ("registers", "typical", []),
    ("lor_coarse", "typical", []),
    ("lor_reach_first", "short_reach", ["reach"]),
    ("lor_reach_second", "short_reach", ["reach"]),
    ("lor_reach_late", "short_reach", ["reach", "+drop_lead=1", "+drop_gap_ns=12"]),
    ("lor_cal_fail", "typical", []),
    ("rail_band0", "typical", []),
    ("rail_band7", "typical", []),
    ("amplitude_band_low", "amplitude_band", ["amp_low"]),
    ("amplitude_band_high", "amplitude_band", ["amp_low"]),
]

# The structural check of the clock-domain crossings runs as one more case.
CROSSINGS = "crossings"

CASE_LINE = re.compile(r"^CASE (\S+) (PASS|FAIL)(?: (.*))?$")

# Defaults of the optional oscillator keys, as the model takes them
AMPLITUDE_DEFAULTS = {"tail_step": 1.2, "tail_code_nominal": 4, "amp_low_v": 0.45}
TAIL_START = 0
TAIL_TOP = 7

# Place of the band-0 case's reference between the mid frequencies of bands 0 and 1
BAND0_SHARE = 0.68

# Calibrated code of the amplitude cases on the chosen band, with two codes of room either way
BAND_CASE_CODE = 3

# Short-reach bank: tuning above mid window cut to this share, so band 4 at the high end stays
# below the midpoint to band 5 and its reach check can fall short.
REACH_BAND = 4
REACH_SHARE = 0.4
REACH_MID_V = 0.55
REACH_HIGH_V = 0.75
REACH_COUNT = 1283
TARGET_COUNT = 1280


class LogicRunError(Exception):
    pass


def parse_case(text, name):
    """Result of one case run: (passed, reason). The run must name its case once and reach its end."""
    found = []
    for line in text.splitlines():
        if not line.startswith("CASE"):
            continue
        match = CASE_LINE.match(line.rstrip())
        if not match:
            raise LogicRunError(f"garbled case line: {line!r}")
        case, verdict, reason = match.groups()
        if verdict == "PASS" and reason:
            raise LogicRunError(f"garbled case line: {line!r}")
        if verdict == "FAIL" and not reason:
            raise LogicRunError(f"case line without a reason: {line!r}")
        found.append((case, verdict == "PASS", reason or ""))
    if not found:
        raise LogicRunError(f"case {name}: no CASE line")
    if len(found) > 1:
        raise LogicRunError(f"case {name}: {len(found)} CASE lines")
    case, passed, reason = found[0]
    if case != name:
        raise LogicRunError(f"case {name}: the bench reported {case}")
    if not any(line.startswith(END_MARKER) for line in text.splitlines()):
        raise LogicRunError(f"case {name}: the bench did not reach its end")
    return passed, reason


def summarize(results):
    """failures and cases over the results, a list of (name, passed, reason)."""
    if not results:
        raise LogicRunError("no case ran")
    names = [name for name, _, _ in results]
    if len(set(names)) != len(names):
        raise LogicRunError("a case ran twice")
    failures = sum(1 for _, passed, _ in results if not passed)
    return failures, len(results)


def amplitude_variant(params, first_code):
    """Parameters whose amplitude table first reaches amp_low at first_code, 5% above the threshold.

    The table rises by tail_step a code, and replaces a measured one, which may not rise evenly.
    """
    vco = params["vco"]
    step = float(vco.get("tail_step", AMPLITUDE_DEFAULTS["tail_step"]))
    nominal = float(vco.get("tail_code_nominal", AMPLITUDE_DEFAULTS["tail_code_nominal"]))
    low = float(vco.get("amp_low_v", AMPLITUDE_DEFAULTS["amp_low_v"]))
    if step <= 1.05:
        raise LogicRunError(f"vco.tail_step {step} is too small for the amplitude cases")
    variant = json.loads(json.dumps(params))
    currents = vco.get("tail_by_code_a")
    if currents is None:
        if "tail_a" not in vco:
            raise LogicRunError("vco has neither tail_by_code_a nor tail_a")
        currents = [float(vco["tail_a"]) * step ** (code - nominal) for code in range(TAIL_TOP + 1)]
    variant["vco"]["amplitude_by_code_v"] = [1.05 * low * step ** (code - first_code) for code in range(TAIL_TOP + 1)]
    variant["vco"]["tail_by_code_a"] = list(currents)
    variant["note"] = f"Amplitude case of benches/logic_run.py: amp_low first at tail code {first_code}."
    return variant


def interpolate(volts, freqs, vtune):
    for k in range(len(volts) - 1):
        if volts[k] <= vtune <= volts[k + 1]:
            return freqs[k] + (vtune - volts[k]) / (volts[k + 1] - volts[k]) * (freqs[k + 1] - freqs[k])
    raise LogicRunError(f"vtune {vtune} V outside the table")


def reach_variant(params, share=REACH_SHARE):
    """Parameters whose every band tunes above mid window by share of its own swing."""
    if not 0.0 < share < 1.0:
        raise LogicRunError(f"reach share {share} must lie between 0 and 1")
    variant = json.loads(json.dumps(params))
    volts = variant["vco"]["vtune_v"]
    for band, freqs in enumerate(variant["vco"]["freq_hz"]):
        mid = interpolate(volts, freqs, REACH_MID_V)
        variant["vco"]["freq_hz"][band] = [mid + share * (freq - mid) if volt > REACH_MID_V else freq
                                           for volt, freq in zip(volts, freqs)]
    variant["note"] = f"Reach cases of benches/logic_run.py: tuning above {REACH_MID_V} V cut to {share}."
    return variant


def reach_start_hz(params):
    """Reference at which the short-reach bank's band 4 counts the reach margin at the high end."""
    vco = params["vco"]
    band_hz = interpolate(vco["vtune_v"], vco["freq_hz"][REACH_BAND], REACH_HIGH_V)
    return band_hz / 32.0 * TARGET_COUNT / REACH_COUNT


def band_references(params):
    """References that the band cases need, from the table's frequencies at the 0.55 V preset.

    nearest: halfway between bands 3 and 4; band0: between bands 0 and 1, nearer band 1, so that every
    trial fails and band 0 is counted; rail0 and rail7: bands 0 and 7 themselves; manual: band 3.
    """
    vco = params["vco"]
    mids = [interpolate(vco["vtune_v"], freqs, REACH_MID_V) / 32.0 for freqs in vco["freq_hz"]]
    if len(mids) != 8 or any(upper <= lower for lower, upper in zip(mids, mids[1:])):
        raise LogicRunError("the band table must hold 8 bands rising at mid window")
    return {"nearest_hz": (mids[3] + mids[4]) / 2.0,
            "band0_hz": mids[0] + BAND0_SHARE * (mids[1] - mids[0]),
            "rail0_hz": mids[0],
            "rail7_hz": mids[7],
            "manual_hz": mids[3]}


def run(command, log, cwd):
    """One program run, bounded by its own end in simulated time rather than by the clock."""
    started = time.monotonic()
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise LogicRunError(f"{' '.join(command[:2])} failed with exit {result.returncode}: " + " | ".join(tail))
    return result.stdout, time.monotonic() - started


def build(name, params, out, sources):
    """Compile the bench against one set of model parameters."""
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    params_path.write_text(json.dumps(params, indent=1) + "\n")
    run([sys.executable, str(MODEL / "params_svh.py"), str(params_path), "--out", str(folder / "model_params.svh")],
        folder / "params_svh.log", ROOT)
    image = folder / f"{TOP}.vvp"
    run(["iverilog", "-g2012", "-s", TOP, "-I", str(folder), "-o", str(image)] + [str(path) for path in sources],
        folder / "compile.log", ROOT)
    return image


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(DEFAULT_PARAMS), help="model parameters (params.json)")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args()

    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out.mkdir(parents=True, exist_ok=True)
    try:
        # sources, bench first so its timescale covers the logic
        logic = sorted((ROOT / "logic").glob("*.sv"))
        models = sorted(MODEL.glob("*.sv"))
        if not logic:
            raise LogicRunError("no logic/*.sv")
        if not models:
            raise LogicRunError("no model/rnm/*.sv")
        sources = [ROOT / "benches" / f"{TOP}.sv"] + logic + models

        try:
            params = json.loads(Path(args.params).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise LogicRunError(f"cannot read {args.params}: {error}") from None

        cases = CASES
        run_crossings = True
        if args.case:
            unknown = set(args.case) - {name for name, _, _ in CASES} - {CROSSINGS}
            if unknown:
                raise LogicRunError(f"unknown case {sorted(unknown)}")
            cases = [entry for entry in CASES if entry[0] in args.case]
            run_crossings = CROSSINGS in args.case

        # clock-domain crossings of the elaborated logic
        results = []
        if run_crossings:
            print("logic: checking the clock-domain crossings", flush=True)
            try:
                crossing_count, misses = logic_cdc.check(ROOT / "logic")
            except logic_cdc.CdcError as error:
                raise LogicRunError(f"crossing check: {error}") from None
            results.append((CROSSINGS, misses == 0, f"{misses} crossings without a synchroniser or Gray code"))
            print(f"logic: {CROSSINGS:20s} {'PASS' if misses == 0 else 'FAIL'} ({crossing_count} crossings,"
                  f" {misses} without a synchroniser or Gray code)", flush=True)
            print(f"cdc_crossings = {crossing_count}")
            print(f"cdc_unsynchronised = {misses}", flush=True)

        # compile each model build the cases need
        builds = {"typical": params,
                  "amplitude_slow": amplitude_variant(params, TAIL_TOP),
                  "amplitude_fast": amplitude_variant(params, TAIL_START),
                  "amplitude_band": amplitude_variant(params, BAND_CASE_CODE),
                  "short_reach": reach_variant(params)}
        low = float(params["vco"].get("amp_low_v", AMPLITUDE_DEFAULTS["amp_low_v"]))
        extras = {"reach": f"+reach_start_hz={reach_start_hz(builds['short_reach']):.1f}",
                  "amp_low": f"+amp_low_v={low:.6f}"}
        common = [f"+{name}={hz:.1f}" for name, hz in band_references(params).items()]
        images = {}
        for name in sorted({variant for _, variant, _ in cases}):
            print(f"logic: compiling the bench with the {name} model", flush=True)
            images[name] = build(name, builds[name], out, sources)

        # run the cases one simulation each
        for name, variant, plusargs in cases:
            plusargs = [extras.get(arg, arg) for arg in plusargs]
            stdout, seconds = run(["vvp", "-n", str(images[variant]), f"+case={name}"] + plusargs + common,
                                  out / f"{name}.log", out)
            passed, reason = parse_case(stdout, name)
            results.append((name, passed, reason))
            verdict = "PASS" if passed else f"FAIL {reason}"
            print(f"logic: {name:20s} {verdict} ({seconds:.1f} s)", flush=True)

        failures, count = summarize(results)
    except LogicRunError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"cases = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
