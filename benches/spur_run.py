#!/usr/bin/env python3
"""Reference spur bench at one corner"""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import loop_settle  # noqa: E402
import qvco_post  # noqa: E402
import qvco_run  # noqa: E402
import spur_post  # noqa: E402
import trim_rule  # noqa: E402

# Band at each corner where 10 GHz falls between 0.35 and 0.75 V
START_BAND = {"tt": 4, "ss_hot": 6, "ff_cold": 3}

# Lock points at the window's ends and middle, gain read 50 mV either side
LOCK_POINTS = (0.35, 0.55, 0.75)
GAIN_STEP = 0.05

# Preset levels of the sequencer's reach counts
PRESET_LEVELS = {trim_rule.PRESET_MID: 0.55, trim_rule.PRESET_LOW: 0.35, trim_rule.PRESET_HIGH: 0.75}

# Each level is a tuning point of the oscillator bench, vtune and band in the operating point, read
# on its last 2 ns window once the qvco bench's own settle check passes. Every run starts the
# oscillator afresh, so the same start-up tail (2 MHz between the windows at 0.55 V, 5.6 MHz at
# 0.35 V at tt) comes back in every run. The HBTs' self-heating is settled at mid: it reruns from
# its own end temperatures until two runs agree within THERMAL_HZ, and the other levels start
# from them.
THERMAL_HZ = 1e6
THERMAL_TRIES = 4
LEVEL_TRIES = 2

# The loop starts in lock, so 40 cycles leave two settled windows of 8
CYCLES = 40
WINDOW = loop_settle.WINDOW
LOCK_LIMIT_PS = 20.0
DRIFT_LIMIT_PS = 1.0
VTUNE_LIMIT_V = 0.02


class SpurError(Exception):
    pass


def point_name(point):
    return f"{round(point * 100):03d}"


def settled_frequency(bench, point, thermal, tries=LEVEL_TRIES, repeat=False):
    """Frequency of one tuning point once its last two windows agree, and its end temperatures.

    Each try starts from the previous one's end temperatures. With repeat, the point is also read
    until two tries in a row agree, which settles the HBTs' slow self-heating.
    """
    width = 1e-9 * qvco_run.WINDOW_NS
    previous = None
    for attempt in range(1, tries + 1):
        label = f"{point.name}_{attempt}"
        try:
            waves, probes = bench.simulate(point, thermal, label)
            stop = waves["time"][-1]
            first = qvco_post.window(waves, stop - 2 * width, stop - width)
            second = qvco_post.window(waves, stop - width, stop)
            thermal = {path: probes[("thermal", path)] for path in thermal}
        except (qvco_run.RunError, qvco_post.MeasureError, KeyError) as error:
            raise SpurError(f"oscillator run {label}: {error}") from None
        frequency = 1e9 * second["freq_ghz"]
        drift = 1e9 * abs(second["freq_ghz"] - first["freq_ghz"])
        moved = qvco_post.settled(first, second)
        change = abs(frequency - previous) if previous is not None else math.inf
        print(f"spur_run: run {label}, {frequency / 1e9:.5f} GHz, {second['amplitude_v']:.3f} V a side,"
              f" {drift / 1e6:.2f} MHz between the last two windows"
              + (f", {change / 1e6:.2f} MHz from the run before" if previous is not None else ""), flush=True)
        if not moved and (not repeat or change <= THERMAL_HZ):
            return frequency, thermal
        previous = None if moved else frequency
    raise SpurError(f"oscillator at {point.vtune} V not settled after {tries} runs")


def read_oscillator(folder, band):
    """Settled frequencies of the transistor oscillator at mid, at the reach level and around each lock point.

    The mid point settles the HBT temperatures, and every other level starts from them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = loop_settle.environment()
    try:
        bench = qvco_run.Bench(folder, header, netlist, 1)
    except (qvco_run.RunError, KeyError, OSError) as error:
        raise SpurError(f"oscillator bench: {error}") from None
    code = loop_settle.tail_code()

    # Settle the temperatures at mid, then read the reach level and both sides of each lock point
    mid = PRESET_LEVELS[trim_rule.PRESET_MID]
    frequencies = {}
    frequencies[mid], thermal = settled_frequency(bench, qvco_run.Point(band, mid, code), bench.start_thermal(),
                                                  THERMAL_TRIES, repeat=True)
    sides = [round(point + side, 2) for point in LOCK_POINTS for side in (-GAIN_STEP, GAIN_STEP)]
    for level in [reach_level(frequencies[mid])] + sides:
        frequencies[level] = settled_frequency(bench, qvco_run.Point(band, level, code), thermal)[0]
    for level in sorted(frequencies):
        print(f"spur_run: band {band}, code {code}, {frequencies[level] / 1e9:.5f} GHz at {level} V", flush=True)
    return frequencies


def local_gain(frequencies, point):
    """Oscillator gain at point from the levels GAIN_STEP either side."""
    try:
        sides = [(level, frequencies[round(level, 2)]) for level in (point - GAIN_STEP, point + GAIN_STEP)]
    except KeyError as error:
        raise SpurError(f"no oscillator reading at {error} V") from None
    return loop_settle.fit_points(sides, point)[1]


def reach_level(f_mid_hz):
    """vtune of the reach count that the sequencer takes after the count at mid."""
    try:
        return PRESET_LEVELS[trim_rule.reach_preset(trim_rule.mid_count(f_mid_hz))]
    except trim_rule.TrimError as error:
        raise SpurError(str(error)) from None


def pump_trim(frequencies):
    """Trim by the sequencer's rule from the oscillator at mid and at the reach level."""
    mid = frequencies.get(PRESET_LEVELS[trim_rule.PRESET_MID])
    if mid is None:
        raise SpurError("no oscillator reading at mid")
    level = reach_level(mid)
    if level not in frequencies:
        raise SpurError(f"no oscillator reading at the reach level {level} V")

    # Only the reach level's end enters the rule, so its frequency stands for both ends
    end = frequencies[level]
    try:
        trim, count_mid, count_end, preset = trim_rule.trim_from_frequencies(mid, end, end)
    except trim_rule.TrimError as error:
        raise SpurError(str(error)) from None
    return {"trim": trim, "count_mid": count_mid, "count_end": count_end, "reach_vtune_v": PRESET_LEVELS[preset]}


def check_settled(errors_ps, vtune_final, point):
    """Phase error inside the lock window and still, and vtune at its lock point."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    if len(errors_ps) < 2 * WINDOW:
        raise SpurError(f"{len(errors_ps)} closed cycles, need {2 * WINDOW}")
    last = errors_ps[-WINDOW:]
    before = errors_ps[-2 * WINDOW:-WINDOW]
    worst = float(np.max(np.abs(last)))
    if worst > LOCK_LIMIT_PS:
        raise SpurError(f"loop not locked: worst error {worst:.1f} ps over the last {WINDOW} cycles")
    drift = float(np.mean(last) - np.mean(before))
    if abs(drift) > DRIFT_LIMIT_PS:
        raise SpurError(f"phase error still moving: {drift:+.2f} ps between the last two windows")
    if abs(vtune_final - point) > VTUNE_LIMIT_V:
        raise SpurError(f"vtune ended at {vtune_final:.4f} V, away from its lock point {point} V")
    return worst, drift


def lock_run(folder, band, point, gain, trim, cycles=CYCLES):
    """Transistor PFD, pump and filter at trim, started in lock on a behavioural oscillator at 10 GHz at point."""
    freq, real, imag = loop_settle.varactor_load(folder, band, point)
    load = loop_settle.fit_load(freq, real, imag)
    values = {
        "vpre": f"{point:.6f}",
        "f0": f"{loop_settle.TARGET_HZ:.6e}",
        "kvco": f"{gain:.6e}",
        "cvar": f"{load['cvar']:.6e}",
        "cslow": f"{load['cslow']:.6e}",
        "rslow": f"{load['rslow']:.6e}",
        "cycles": str(int(cycles)),
        "lead": "0",
        "trim0": str(trim & 1),
        "trim1": str(trim >> 1),
    }
    if not 0 <= trim <= 3:
        raise SpurError(f"trim {trim} is not a 2-bit code")
    loop_settle.simulate(folder, "loop_settle", loop_settle.settle_deck(values), "loop.dat")
    close, stop = loop_settle.run_timing(loop_settle.TARGET_HZ, cycles, lead=0.0)
    try:
        figures, _, errors_ps = loop_settle.settle_figures(folder / "loop.dat", close, stop, int(cycles))
    except measure.MeasureError as error:
        raise SpurError(str(error)) from None
    worst, drift = check_settled(errors_ps, figures["vtune_final_v"], point)
    data = measure.read_wrdata(folder / "loop.dat", loop_settle.VECTORS)
    t, v = data["v(vtune)"]
    closed = t >= close
    spur = spur_post.settled_spur(t[closed], v[closed], gain)
    spur.update(phase_error_ps=worst, drift_ps=drift, static_offset_ps=figures["static_offset_ps"])
    return spur


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in START_BAND:
        print(f"spur_run: no start band for corner {corner!r}", file=sys.stderr)
        return 1
    began = time.time()
    band = START_BAND[corner]

    # Read the oscillator, take the trim, and lock at each point
    spurs = {}
    try:
        frequencies = read_oscillator(folder / "reading", band)
        trim = pump_trim(frequencies)
        print(f"spur_run: trim {trim['trim']} from counts {trim['count_mid']} at mid and {trim['count_end']}"
              f" at {trim['reach_vtune_v']} V", flush=True)
        for point in LOCK_POINTS:
            name = point_name(point)
            gain = local_gain(frequencies, point)
            print(f"spur_run: band {band}, {gain / 1e6:.0f} MHz/V at {point} V", flush=True)
            spur = lock_run(folder / f"lock_{name}", band, point, gain, trim["trim"])
            print(f"spur_run: vcp {point} V, {spur['ref_spur_dbc']:.2f} dBc at harmonic {spur['spur_harmonic']},"
                  f" ripple {spur['ripple_uv']:.2f} uV, worst error {spur['phase_error_ps']:.2f} ps,"
                  f" drift {spur['drift_ps']:+.2f} ps, spur change {spur['spur_change_db']:.2f} dB", flush=True)
            spurs[point] = spur
        worst_point, worst = spur_post.worst_spur(spurs)
    except (SpurError, loop_settle.SettleError, measure.MeasureError) as error:
        print(f"spur_run: error: {error}", file=sys.stderr)
        return 1

    print(f"band = {band}")
    print(f"trim = {trim['trim']}")
    print(f"count_mid = {trim['count_mid']}")
    print(f"count_end = {trim['count_end']}")
    print(f"reach_vtune_v = {trim['reach_vtune_v']}")
    for point, spur in spurs.items():
        name = point_name(point)
        print(f"spur_{name}_dbc = {spur['ref_spur_dbc']:.2f}")
        print(f"kvco_{name}_mhz_v = {spur['kvco_mhz_v']:.1f}")
        print(f"ripple_{name}_uv = {spur['ripple_uv']:.3f}")
        print(f"phase_error_{name}_ps = {spur['phase_error_ps']:.3f}")
    print(f"worst_vcp_v = {worst_point}")
    print(f"ref_spur_dbc = {worst:.2f}")
    print(f"run_minutes = {(time.time() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
