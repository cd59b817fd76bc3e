#!/usr/bin/env python3
"""Reference spur from the vtune ripple"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

FREF = 312.5e6
PERIODS = 8
HARMONICS = 4
VECTORS = ["v(ref_pfd)", "v(fb)", "v(vtune)", "v(vdd)", "v(cp_ready)"]
SAMPLES_PER_PERIOD = 1600
FLOOR = 1e-9
SETTLED_DB = 1.0


def ripple_amplitudes(t, v, fref=FREF, periods=PERIODS, harmonics=HARMONICS):
    """Peak amplitude of v at each harmonic of fref over the last whole reference periods.

    The window is resampled on a uniform grid and a straight line is fitted along with the
    harmonics, because the loop's slow settling tail would otherwise leak into every harmonic.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise measure.MeasureError("ripple needs matching time and value arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise measure.MeasureError("ripple data contains nan or inf")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("ripple time does not increase")
    if not fref > 0 or periods < 1 or harmonics < 1:
        raise measure.MeasureError(f"bad ripple window: fref {fref}, {periods} periods, {harmonics} harmonics")
    span = periods / fref
    if t[-1] - t[0] < span:
        raise measure.MeasureError(f"{(t[-1] - t[0]) * 1e9:.2f} ns of data, need {span * 1e9:.2f} ns")

    # Resample the window
    count = periods * SAMPLES_PER_PERIOD
    grid = t[-1] - span + np.arange(count) * (span / count)
    values = np.interp(grid, t, v)

    # Fit a line and every harmonic together
    phase = 2 * np.pi * fref * (grid - grid[0])
    columns = [np.ones(count), (grid - grid[0]) / span]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    weights = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    amplitudes = np.hypot(weights[2::2], weights[3::2])
    if np.max(amplitudes) < FLOOR:
        raise measure.MeasureError(f"ripple of {np.max(amplitudes):.3g} V is below the simulator's resolution")
    return amplitudes


def sideband_dbc(kvco, amplitude, fref=FREF, harmonic=1):
    """Narrowband FM sideband of a ripple of peak amplitude on vtune, relative to the carrier."""
    if not (math.isfinite(kvco) and kvco > 0):
        raise measure.MeasureError(f"oscillator gain {kvco} Hz/V is not positive")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise measure.MeasureError(f"ripple amplitude {amplitude} V is not positive")
    return 20 * math.log10(kvco * amplitude / (2 * harmonic * fref))


def spur_figures(t, v, kvco, fref=FREF, periods=PERIODS, harmonics=HARMONICS):
    """Worst sideband over the harmonics, with the ripple at fref and the gain it used."""
    amplitudes = ripple_amplitudes(t, v, fref, periods, harmonics)
    levels = [sideband_dbc(kvco, amplitude, fref, index + 1) for index, amplitude in enumerate(amplitudes)]
    worst = int(np.argmax(levels))
    return {
        "ref_spur_dbc": levels[worst],
        "spur_harmonic": worst + 1,
        "ripple_uv": amplitudes[0] * 1e6,
        "kvco_mhz_v": kvco / 1e6,
    }


def settled_spur(t, v, kvco, fref=FREF, periods=PERIODS, harmonics=HARMONICS):
    """Spur figures of the last window, refused unless the window before it gives the same level.

    A ripple read on a tail that is still settling moves from one window to the next, so the two
    windows of periods reference periods each must agree within SETTLED_DB.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise measure.MeasureError("ripple needs matching time and value arrays")
    span = periods / fref
    earlier = t <= t[-1] - span
    if t[-1] - t[0] < 2 * span or np.count_nonzero(earlier) < 2:
        raise measure.MeasureError(f"{(t[-1] - t[0]) * 1e9:.2f} ns of data, need two windows of {span * 1e9:.2f} ns")
    last = spur_figures(t, v, kvco, fref, periods, harmonics)
    before = spur_figures(t[earlier], v[earlier], kvco, fref, periods, harmonics)
    change = abs(last["ref_spur_dbc"] - before["ref_spur_dbc"])
    if change > SETTLED_DB:
        raise measure.MeasureError(f"spur moved {change:.2f} dB between the last two windows, not settled")
    last["spur_change_db"] = change
    return last


def worst_spur(spurs):
    """Highest spur of a mapping from lock point to its spur figures, with that lock point."""
    if not spurs:
        raise measure.MeasureError("no lock point gave a spur")
    levels = {point: figures["ref_spur_dbc"] for point, figures in spurs.items()}
    if not all(math.isfinite(level) for level in levels.values()):
        raise measure.MeasureError(f"spur levels not finite: {levels}")
    point = max(levels, key=levels.get)
    return point, levels[point]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reference spur from a settled run's vtune")
    parser.add_argument("data", help="settling run data, as loop_settle.py writes it")
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain in Hz/V")
    args = parser.parse_args(argv)
    try:
        data = measure.read_wrdata(args.data, VECTORS)
        result = settled_spur(*data["v(vtune)"], args.kvco)
    except measure.MeasureError as error:
        print(f"spur_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if name == "spur_harmonic" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
