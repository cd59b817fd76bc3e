#!/usr/bin/env python3
"""Reference spur bench at one corner"""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import loop_settle  # noqa: E402
import spur_post  # noqa: E402

# Band at each corner where 10 GHz falls between 0.35 and 0.75 V
START_BAND = {"tt": 4, "ss_hot": 6, "ff_cold": 3}

# Lock points at the window's ends and middle, gain read 50 mV either side
LOCK_POINTS = (0.35, 0.55, 0.75)
GAIN_STEP = 0.05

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


def local_gain(folder, band, point):
    """Oscillator gain at point from the transistor oscillator held GAIN_STEP either side."""
    points = loop_settle.calibrate(folder, band, (point - GAIN_STEP, point + GAIN_STEP))
    return loop_settle.fit_points(points, point)[1]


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


def lock_run(folder, band, point, gain, cycles=CYCLES):
    """Transistor PFD, pump and filter started in lock on a behavioural oscillator at 10 GHz at point."""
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
    }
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

    # Measure the gain and lock at each point
    spurs = {}
    try:
        for point in LOCK_POINTS:
            name = point_name(point)
            gain = local_gain(folder / f"gain_{name}", band, point)
            print(f"spur_run: band {band}, {gain / 1e6:.0f} MHz/V at {point} V", flush=True)
            spur = lock_run(folder / f"lock_{name}", band, point, gain)
            print(f"spur_run: vcp {point} V, {spur['ref_spur_dbc']:.2f} dBc at harmonic {spur['spur_harmonic']},"
                  f" ripple {spur['ripple_uv']:.2f} uV, worst error {spur['phase_error_ps']:.2f} ps,"
                  f" drift {spur['drift_ps']:+.2f} ps, spur change {spur['spur_change_db']:.2f} dB", flush=True)
            spurs[point] = spur
        worst_point, worst = spur_post.worst_spur(spurs)
    except (SpurError, loop_settle.SettleError, measure.MeasureError) as error:
        print(f"spur_run: error: {error}", file=sys.stderr)
        return 1

    print(f"band = {band}")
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
