#!/usr/bin/env python3
"""Closed-loop scenario runs of the logic around the real-number models"""

import argparse
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import params_svh  # noqa: E402

MODELS = ["rnm_pfd.sv", "rnm_cp.sv", "rnm_lpf.sv", "rnm_vtune_mon.sv", "rnm_qvco.sv", "rnm_divider.sv",
          "rnm_seq_flop.sv", "rnm_out_gate.sv", "qpll_model.sv", "tb_scenario.sv"]

# Reference for 9.8, 10.0 and 10.2 GHz
TARGETS = {9.8: 306.25e6, 10.0: 312.5e6, 10.2: 318.75e6}
REF_PHASES = (0.0, 0.25, 0.5, 0.75)

# The worst path's time moves by up to 0.4 us with the reference phase, through the loop's
# acquisition, so it runs at 32 phases.
WORST_PHASES = tuple(k / 32 for k in range(32))

# Oscillator before the search: the bank at the logic's reset band with the filter discharged, as a
# supply ramp leaves it, and the bank settled at either end with the filter at either rail.
STARTS = {
    "preset": [],
    "band0": ["+rnm_start_band=0", "+rnm_start_vtune=0.0"],
    "band7": ["+rnm_start_band=7", "+rnm_start_vtune=1.2"],
}

STARTUP_SEEDS = 64
LOR_STOPS = 4
MAX_US = 12.0
LOCK_SETTLE_US = 0.5
LOR_SETTLE_US = 0.2

RESULT = re.compile(r"^result((?:\s+\w+=\S+)+)\s*$")
END = "tb: end reached"


# I and Q each give one edge a feedback cycle at the divided rate, over the 64 locked cycles read
LOCKED_EDGES = 128

# Worst path: the two directed starts that the sequence check reads first held in the wrong order,
# amp_low first at the top code, every trial band above the target so that band 0 is counted, and
# band 1 nearest but short of the target at the low preset, so that the reach check steps to band 0.
WORST_TARGET_HZ = 9.8e9
WORST_WRONG = ["+rnm_wrong_start=2", "+rnm_wrong_count=2", "+rnm_hold_wrong"]
WORST_NEAREST = 0.6
WORST_TOP_CODE = 7
WORST_BELOW = 0.98
REACH_COUNT = 1280
REACH_MARGIN = 3

# Rail step: the reference stepped at the first pump enable, far enough to carry the target past the top
# of the chosen band. Time-out: the pump held off through the first acquisition.
RAIL_STEP = 0.035
TIMEOUT_MAX_US = 20.0

# Sequencer states by code, for the step trace
STATES = {0: "idle", 1: "start", 2: "amplitude", 3: "kick", 4: "sequence", 5: "search", 6: "count", 7: "tune",
          11: "preset", 12: "acquire", 13: "lock", 14: "fail"}


class ScenarioError(Exception):
    pass


def parse_case(text):
    """The result fields of one run's log; a run that stopped early or printed a garbled result fails."""
    fields = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if line == END:
            ended = True
        if not line.startswith("result"):
            continue
        match = RESULT.match(line)
        if not match:
            raise ScenarioError(f"garbled result line: {line!r}")
        for pair in match.group(1).split():
            name, value = pair.split("=", 1)
            if name in fields:
                raise ScenarioError(f"result {name} printed twice")
            try:
                binary = name in ("i_leads", "seq_fault", "cal_fail", "locked", "amp_short", "amp_alarm")
                number = int(value, 2) if binary else float(value)
            except ValueError:
                raise ScenarioError(f"result {name}={value} is not a number") from None
            if not math.isfinite(number):
                raise ScenarioError(f"result {name}={value} is not finite")
            fields[name] = number
    if not ended:
        raise ScenarioError("the run never reached its end")
    return fields


def require(fields, keys, name):
    """Fail a case whose log lacks a result it must print."""
    for key in keys:
        if key not in fields:
            raise ScenarioError(f"{name}: no {key}")
    return fields


def worst(cases, key):
    """Largest value of key over named cases, with the case it came from."""
    if not cases:
        raise ScenarioError(f"no cases for {key}")
    name, fields = max(cases.items(), key=lambda item: item[1][key])
    return fields[key], name


def share_passed(outcomes):
    """Share of start-ups that ended with I leading and no sequence fault, in percent."""
    if not outcomes:
        raise ScenarioError("no start-ups")
    passed = sum(1 for fields in outcomes.values() if fields["i_leads"] == 1 and fields["seq_fault"] == 0)
    return 100.0 * passed / len(outcomes)


def compile_bench(params, logic, out, with_logic=True):
    """Write the parameter macros and compile the models with the logic, or with the manual driver."""
    out = out.resolve()
    logic = logic.resolve()
    out.mkdir(parents=True, exist_ok=True)
    params_svh.write_svh(str(params), str(out / "model_params.svh"))
    sources = [str(HERE / name) for name in MODELS]
    defines = []
    if with_logic:
        if not (logic / "qpll_logic.sv").is_file():
            raise ScenarioError(f"{logic}/qpll_logic.sv not found")
        sources += sorted(str(path) for path in logic.glob("*.sv"))
        defines = ["-DWITH_LOGIC"]
    image = out / ("scenario.vvp" if with_logic else "manual.vvp")
    command = ["iverilog", "-g2012", *defines, "-I", str(out), "-o", str(image), *sources]

    # Compile in the output folder, since Icarus looks for an include in the working folder first
    result = subprocess.run(command, capture_output=True, text=True, cwd=out)
    if result.returncode != 0 or not image.is_file():
        raise ScenarioError("iverilog failed:\n" + result.stdout + result.stderr)
    return image


def run_case(image, name, plusargs, out):
    """One vvp run, its log kept beside the image."""
    log = out / "cases" / f"{name}.log"
    log.parent.mkdir(exist_ok=True)
    start = time.monotonic()
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ScenarioError(f"{name}: vvp exited with {result.returncode}, see {log}")
    try:
        fields = parse_case(result.stdout)
    except ScenarioError as error:
        raise ScenarioError(f"{name}: {error}, see {log}") from None
    return fields, time.monotonic() - start


def lock_cases():
    cases = []
    for target, ref_hz in TARGETS.items():
        for phase in REF_PHASES:
            for start, extra in STARTS.items():
                name = f"lock_{target:.1f}ghz_phase{phase:.2f}_{start}"
                point = phase == 0.0 and start == "preset"
                mode = ["+mode=lock_point", f"+settle_us={LOCK_SETTLE_US}"] if point else ["+mode=lock"]
                cases.append((name, target, [f"+ref_hz={ref_hz}", f"+ref_phase={phase}", f"+max_us={MAX_US}",
                                             *mode, *extra]))
    return cases


def lor_cases():
    cases = []
    for stuck in (1, 0):
        for stop in range(LOR_STOPS):
            name = f"lor_stuck{'high' if stuck else 'low'}_fb{stop}"
            cases.append((name, ["+mode=lor", f"+ref_hz={TARGETS[10.0]}", f"+max_us={MAX_US}",
                                 f"+settle_us={LOR_SETTLE_US}", f"+stop_after_fb={stop}", f"+stuck={stuck}"]))
    return cases


def startup_cases():
    cases = []
    refs = list(TARGETS.values())
    for seed in range(1, STARTUP_SEEDS + 1):
        name = f"startup_seed{seed:02d}"
        phase = (seed * 0.6180339887) % 1.0
        plusargs = ["+mode=startup", f"+rnm_seed={seed}", f"+ref_hz={refs[seed % 3]}", f"+ref_phase={phase:.6f}",
                    f"+max_us={MAX_US}"]
        # The first start comes at reset release and the second after the amplitude calibration, which
        # is the first that the sequence check reads.
        if seed <= 2:
            plusargs.append(f"+rnm_wrong_start={3 - seed}")
        cases.append((name, plusargs))
    return cases


def worst_path_params(params):
    """Parameters that send the logic down its longest start-up path, and the reference for it.

    The amplitude table is scaled so that code 6 lies 2 % below amp_low, and code 7 lies at least
    2 % above it. The tuning table
    is cut below mid window by one share for every band, so that band 1 falls short of a target
    between the mid frequencies of bands 0 and 1, band 0 stretched above mid where it would not reach
    that target, and the whole scaled so that the target is 9.8 GHz.
    """
    flat = params_svh.check(params)
    variant = json.loads(json.dumps(params))
    vco = variant["vco"]

    # amp_low between codes 6 and 7, even where the measured table does not rise
    amplitudes = flat["amplitude_by_code_v"]
    low = flat[("vco", "amp_low_v")]
    scale = WORST_BELOW * low / amplitudes[WORST_TOP_CODE - 1]
    vco["amplitude_by_code_v"] = [value * scale for value in amplitudes]
    vco["amplitude_by_code_v"][WORST_TOP_CODE] = max(vco["amplitude_by_code_v"][WORST_TOP_CODE], low / WORST_BELOW)
    vco["tail_by_code_a"] = flat["tail_by_code_a"]
    if vco["amplitude_by_code_v"][WORST_TOP_CODE] >= flat[("vco", "amp_high_v")]:
        raise ScenarioError("the worst path's top code would set amp_high")

    # target between band 0 and band 1 at the mid preset, nearer band 1
    volts = flat["vco_volts"]
    table = flat["vco_table"]
    mid_v, low_v, high_v = flat["preset_v"]

    def at(row, vtune):
        return float(np.interp(vtune, volts, row))

    mid0, mid1 = at(table[0], mid_v), at(table[1], mid_v)
    if not mid1 > mid0:
        raise ScenarioError("band 1 is not above band 0 at mid window")
    target = mid0 + WORST_NEAREST * (mid1 - mid0)
    margin = target * REACH_MARGIN / REACH_COUNT

    # Band 1 is cut below mid so that it sits at the low preset halfway between the target and its
    # mid frequency, and band 0 is stretched above mid where it would not pass the target by three
    # margins at the high preset.
    swing = mid1 - at(table[1], low_v)
    share = (mid1 - target) / 2 / swing
    if not at(table[0], high_v) > mid0:
        raise ScenarioError("band 0 does not tune above mid window")
    stretch = max(1.0, (target + 3 * margin - mid0) / (at(table[0], high_v) - mid0))
    rows = []
    for band, row in enumerate(table):
        middle = at(row, mid_v)
        rows.append([middle + share * (freq - middle) if volt < mid_v else
                     middle + stretch * (freq - middle) if band == 0 and volt > mid_v else freq
                     for volt, freq in zip(volts, row)])
    if not at(rows[1], low_v) > target + margin:
        raise ScenarioError("band 1 reaches the worst path's target at the low preset")
    if not at(rows[0], high_v) > target + 2 * margin:
        raise ScenarioError(f"band 0 does not reach {target / 1e9:.4f} GHz at the high preset, so the worst"
                            " path would end in cal_fail")
    if any(b <= a for row in rows for a, b in zip(row, row[1:])):
        raise ScenarioError("the worst path's table does not rise with vtune")
    factor = WORST_TARGET_HZ / target
    vco["freq_hz"] = [[freq * factor for freq in row] for row in rows]
    vco["vtune_v"] = list(volts)
    variant["note"] = (f"Worst path of model/rnm/scenarios.py: amplitude table scaled by {scale:.4f}, tuning below"
                       f" {mid_v} V cut to {share:.3f}, band 0 above it stretched by {stretch:.3f}, all scaled by"
                       f" {factor:.4f}.")
    return variant, WORST_TARGET_HZ / 32.0


def worst_path_cases(ref_hz):
    cases = []
    for phase in WORST_PHASES:
        name = f"worst_path_phase{phase:.4f}"
        trace = ["+trace_states"] if phase == WORST_PHASES[0] else []
        cases.append((name, [f"+ref_hz={ref_hz}", f"+ref_phase={phase}", f"+max_us={MAX_US}", "+mode=lock",
                             *WORST_WRONG, *trace]))
    return cases


def path_cases():
    """The rail step and the acquisition time-out at 10 GHz, each traced."""
    ref_hz = TARGETS[10.0]
    return [("rail_step", ["+mode=lock", f"+ref_hz={ref_hz}", f"+max_us={MAX_US}", f"+ref_step={RAIL_STEP}",
                           "+trace_states"]),
            ("acquire_timeout", ["+mode=lock", f"+ref_hz={ref_hz}", f"+max_us={TIMEOUT_MAX_US}", "+hold_first_pump",
                                 "+trace_states"])]


def state_steps(text):
    """The sequencer's states in order with their clk_ref4 cycles, from a traced run."""
    steps = []
    for line in text.splitlines():
        match = re.match(r"^state code=(\d+) cycles=(\d+) band=(\d+) tail_code=(\d+) kicks=(\d+)\s*$", line.strip())
        if match:
            code, cycles, band, tail, kicks = (int(value) for value in match.groups())
            if code not in STATES:
                raise ScenarioError(f"unknown sequencer state {code}")
            steps.append((STATES[code], cycles, band, tail, kicks))
    return steps


def amplitude_faults(name, fields):
    """A lock case that set amp_short or amp_high fails."""
    require(fields, ["amp_short", "amp_alarm", "tail_code"], name)
    faults = []
    if fields["amp_short"]:
        faults.append(f"{name}: amp_short, amp_low never set up to tail code {fields['tail_code']:.0f}")
    if fields["amp_alarm"]:
        faults.append(f"{name}: amp_high set at tail code {fields['tail_code']:.0f}")
    return faults


def run_all(image, worst_image, worst_ref_hz, out):
    figures = {}
    faults = []
    elapsed = {"lock": 0.0, "worst path": 0.0, "paths": 0.0, "lor": 0.0, "startup": 0.0}

    # lock time over targets, reference phases and oscillator starts
    locks = {}
    points = {}
    for name, target, plusargs in lock_cases():
        fields, seconds = run_case(image, name, plusargs, out)
        elapsed["lock"] += seconds
        locks[name] = require(fields, ["lock_time_us", "early_edges"], name)
        if fields["early_edges"] != 0:
            raise ScenarioError(f"{name}: {fields['early_edges']:.0f} output edges before lock")
        faults += amplitude_faults(name, fields)
        print(f"{name}: locked after {fields['lock_time_us']:.3f} us at tail code {fields['tail_code']:.0f},"
              f" outputs parked until lock ({seconds:.1f} s)", flush=True)
        if "+mode=lock_point" in plusargs:
            require(fields, ["band", "trim", "vtune_v", "locked", "freq_hz", "window_run", "open_edges",
                             "phase_error_ps"], name)
            if fields["locked"] != 1:
                raise ScenarioError(f"{name}: lost lock before the lock point was read")
            if fields["open_edges"] != LOCKED_EDGES:
                raise ScenarioError(f"{name}: {fields['open_edges']:.0f} I and Q output edges in 64 locked fb cycles,"
                                    f" expected {LOCKED_EDGES}")
            print(f"{name}: {fields['open_edges']:.0f} I and Q output edges in 64 locked fb cycles,"
                  f" {fields['freq_hz'] / 1e9:.6f} GHz, fb late by {fields['phase_error_ps']:.2f} ps,"
                  f" in window {fields['window_run']:.0f} cycles")
            points[target] = fields

    # the longest path the logic can take
    for name, plusargs in worst_path_cases(worst_ref_hz):
        fields, seconds = run_case(worst_image, name, plusargs, out)
        elapsed["worst path"] += seconds
        locks[name] = require(fields, ["lock_time_us", "early_edges", "kicks"], name)
        if fields["early_edges"] != 0:
            raise ScenarioError(f"{name}: {fields['early_edges']:.0f} output edges before lock")
        faults += amplitude_faults(name, fields)
        print(f"{name}: locked after {fields['lock_time_us']:.3f} us at tail code {fields['tail_code']:.0f}"
              f" after {fields['kicks']:.0f} kicks ({seconds:.1f} s)", flush=True)
        if "+trace_states" in plusargs:
            steps = state_steps((out / "cases" / f"{name}.log").read_text())
            if not steps:
                raise ScenarioError(f"{name}: no sequencer states traced")
            for state, cycles, band, tail, kicks in steps:
                print(f"{name}: {state:>9} {cycles:4d} clk_ref4 cycles, band {band}, tail code {tail}, kicks {kicks}")
            print(f"{name}: {sum(step[1] for step in steps)} clk_ref4 cycles before lock")
    figures["lock_time_us"], slowest = worst(locks, "lock_time_us")
    print(f"slowest lock: {slowest}")

    # the rail step and the acquisition time-out, paths of their own
    paths = {}
    for name, plusargs in path_cases():
        fields, seconds = run_case(image, name, plusargs, out)
        elapsed["paths"] += seconds
        keys = ["lock_time_us", "early_edges", "lock_band", "lock_trim"]
        keys += ["step_to_lock_us"] if name == "rail_step" else ["timeout_us"]
        paths[name] = require(fields, keys, name)
        if fields["early_edges"] != 0:
            raise ScenarioError(f"{name}: {fields['early_edges']:.0f} output edges before lock")
        faults += amplitude_faults(name, fields)
        steps = state_steps((out / "cases" / f"{name}.log").read_text())
        for state, cycles, band, tail, kicks in steps:
            print(f"{name}: {state:>9} {cycles:4d} clk_ref4 cycles, band {band}, tail code {tail}, kicks {kicks}")
        print(f"{name}: locked after {fields['lock_time_us']:.3f} us in band {fields['lock_band']:.0f} at trim"
              f" {fields['lock_trim']:.0f} ({seconds:.1f} s)", flush=True)
    rail = paths["rail_step"]
    states = [step[0] for step in state_steps((out / "cases" / "rail_step.log").read_text())]
    if states.count("acquire") < 2 or "search" in states:
        faults.append("rail_step: the band was not stepped from acquisition, or the search ran again")
    figures["rail_step_us"] = rail["lock_time_us"]
    figures["rail_step_to_lock_us"] = rail["step_to_lock_us"]
    figures["acquire_timeout_us"] = paths["acquire_timeout"]["lock_time_us"]
    figures["timeout_after_us"] = paths["acquire_timeout"]["timeout_us"]

    # loss of reference at four phases of clk_fb4, stuck high and stuck low
    flags = {}
    for name, plusargs in lor_cases():
        fields, seconds = run_case(image, name, plusargs, out)
        elapsed["lor"] += seconds
        flags[name] = require(fields, ["lor_periods"], name)
        print(f"{name}: lor after {fields['lor_periods']:.2f} reference periods ({seconds:.1f} s)", flush=True)
    figures["lor_flag_periods"], slowest = worst(flags, "lor_periods")
    print(f"latest flag: {slowest}")

    # start-up order over seeded starts
    outcomes = {}
    for name, plusargs in startup_cases():
        fields, seconds = run_case(image, name, plusargs, out)
        elapsed["startup"] += seconds
        outcomes[name] = require(fields, ["i_leads", "seq_fault"], name)
        verdict = "I leads" if fields["i_leads"] == 1 and fields["seq_fault"] == 0 else "FAILED"
        print(f"{name}: {verdict} ({seconds:.1f} s)", flush=True)
    figures["i_leads_q_pct"] = share_passed(outcomes)

    print("run times: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in elapsed.items()))
    return figures, points, faults


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True, type=Path)
    parser.add_argument("--logic", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()
    try:
        start = time.monotonic()
        image = compile_bench(args.params, args.logic, args.out)
        print(f"compiled {image}", flush=True)
        variant, worst_ref_hz = worst_path_params(json.loads(args.params.read_text()))
        worst_folder = args.out / "worst_path"
        worst_folder.mkdir(parents=True, exist_ok=True)
        (worst_folder / "params.json").write_text(json.dumps(variant, indent=1) + "\n")
        worst_image = compile_bench(worst_folder / "params.json", args.logic, worst_folder)
        print(f"compiled {worst_image}: {variant['note']}", flush=True)
        figures, points, faults = run_all(image, worst_image, worst_ref_hz, args.out)
        for target in TARGETS:
            if target not in points:
                raise ScenarioError(f"no lock point at {target} GHz")
            point = points[target]
            print(f"lock_point target_ghz={target:.1f} band={int(point['band'])} trim={int(point['trim'])}"
                  f" vtune_v={point['vtune_v']:.4f}")
        summary = {"figures": figures,
                   "lock_points": [{"target_ghz": target, "band": int(points[target]["band"]),
                                    "trim": int(points[target]["trim"]), "vtune_v": points[target]["vtune_v"]}
                                   for target in TARGETS]}
        (args.out / "scenarios.json").write_text(json.dumps(summary, indent=1) + "\n")
        print(f"scenarios took {time.monotonic() - start:.0f} s, figures in {args.out / 'scenarios.json'}")
        print(f"lock_time_us = {figures['lock_time_us']:.4f}")
        print(f"rail_step_us = {figures['rail_step_us']:.4f}")
        print(f"rail_step_to_lock_us = {figures['rail_step_to_lock_us']:.4f}")
        print(f"acquire_timeout_us = {figures['acquire_timeout_us']:.4f}")
        print(f"timeout_after_us = {figures['timeout_after_us']:.4f}")
        print(f"lor_flag_periods = {figures['lor_flag_periods']:.4f}")
        print(f"i_leads_q_pct = {figures['i_leads_q_pct']:.4f}")
        for fault in faults:
            print(f"scenarios: failed: {fault}", file=sys.stderr)
        return 1 if faults else 0
    except (ScenarioError, params_svh.ParamsError, OSError, ValueError) as error:
        print(f"scenarios: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
