"""QVCO run measurements"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

WAVES = ("ti_p", "ti_n", "tq_p", "tq_n", "tail", "amp_low", "amp_high")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PROBE = re.compile(rf"^qvco_probe\s+(thermal|vce|vbc|vcb|lv)\s+(\S+)\s*=\s*(\S+)\s*$")

# Settling limits between the last two read windows. The frequency limit is the one the loop
# bench accepts at its calibration, 0.1 % or about 4 % of a band step. An order run reads only
# the lag, so it is held to a hundredth of a period instead.
SETTLE_MHZ = 10.0
SETTLE_AMPLITUDE = 0.02
SETTLE_LAG = 0.01


def read_waves(path):
    """Time and the bench's waveforms from a wrdata file with one time column."""
    data = measure.read_table(path, 1 + len(WAVES), 100)
    waves = {"time": data[:, 0]}
    for index, name in enumerate(WAVES, start=1):
        waves[name] = data[:, index]
    return waves


def read_probes(path, expected):
    """Probe values echoed by the deck, each expected name exactly once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    probes = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if not line.startswith("qvco_probe"):
                continue
            match = PROBE.match(line.strip())
            if not match or not re.fullmatch(NUMBER, match[3]):
                raise MeasureError(f"{path}:{number}: garbled probe: {line.strip()}")
            key = (match[1], match[2])
            if key in probes:
                raise MeasureError(f"{path}:{number}: probe {key[0]} {key[1]} printed twice")
            value = float(match[3])
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: probe {key[0]} {key[1]} is not finite")
            probes[key] = value
    missing = sorted(set(expected) - set(probes))
    if missing:
        raise MeasureError(f"{path}: missing probes {missing[:4]}{' and more' if len(missing) > 4 else ''}")
    return probes


def window(waves, start, stop):
    """Frequency, amplitude a side, tail current, I to Q lag and flags over one window."""
    time = waves["time"]
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s outside the run "
                           f"{time[0]:.3g} to {time[-1]:.3g} s")
    inside = (time >= start) & (time <= stop)
    differential_i = waves["ti_p"] - waves["ti_n"]
    differential_q = waves["tq_p"] - waves["tq_n"]

    # Frequency from the rising zero crossings of I
    edges_i = measure.crossings(time, differential_i, 0.0, "rise")
    edges_i = edges_i[(edges_i >= start) & (edges_i <= stop)]
    if len(edges_i) < 11:
        raise MeasureError(f"{max(len(edges_i) - 1, 0)} cycles of I in the window, need 10")
    period = (edges_i[-1] - edges_i[0]) / (len(edges_i) - 1)

    # Q's rising crossing after each I crossing, as a share of the period
    edges_q = measure.crossings(time, differential_q, 0.0, "rise")
    edges_q = edges_q[(edges_q >= start) & (edges_q <= stop + period)]
    if len(edges_q) < 2:
        raise MeasureError("Q does not oscillate in the window")
    following = np.searchsorted(edges_q, edges_i[:-1])
    if np.any(following >= len(edges_q)):
        raise MeasureError("Q stops before the end of the window")
    lag = float(np.mean((edges_q[following] - edges_i[:-1]) / period))

    # Peak amplitude a side, averaged over the four tank nodes
    sides = [(np.max(waves[node][inside]) - np.min(waves[node][inside])) / 2
             for node in ("ti_p", "ti_n", "tq_p", "tq_n")]
    return {
        "freq_ghz": 1e-9 / period,
        "amplitude_v": float(np.mean(sides)),
        "amplitude_i_v": float(np.mean(sides[:2])),
        "amplitude_q_v": float(np.mean(sides[2:])),
        "tail_ma": 1e3 * float(np.mean(waves["tail"][inside])),
        "lag": lag,
        "amp_low_v": float(np.mean(waves["amp_low"][inside])),
        "amp_high_v": float(np.mean(waves["amp_high"][inside])),
    }


def settled(first, second, frequency=True, amplitude=True, flags=False, lag=False, supply=1.2):
    """Reasons the second window moved from the first; empty when both agree."""
    reasons = []
    drift_mhz = 1e3 * abs(second["freq_ghz"] - first["freq_ghz"])
    if frequency and drift_mhz > SETTLE_MHZ:
        reasons.append(f"frequency moved {drift_mhz:.2f} MHz")
    drift = abs(second["amplitude_v"] - first["amplitude_v"])
    if amplitude and drift > SETTLE_AMPLITUDE * second["amplitude_v"]:
        reasons.append(f"amplitude moved {1e3 * drift:.1f} mV")
    for flag in ("amp_low_v", "amp_high_v") if flags else ():
        if (first[flag] > 0.5 * supply) != (second[flag] > 0.5 * supply):
            reasons.append(f"{flag[:-2]} changed")
    if lag and abs(second["lag"] - first["lag"]) > SETTLE_LAG:
        reasons.append(f"lag moved {abs(second['lag'] - first['lag']):.3f} of a period")
    return reasons


def i_leads(lag):
    """I leads Q by a quarter period, and the error from it in degrees."""
    return 0.15 < lag < 0.35, 360.0 * (lag - 0.25)


def calibrated_code(levels, passes):
    """Lowest code that passes, from results at some codes; None when no tested code passes.

    levels maps code to a result, and passes(result) says whether the calibration stops there.
    Codes must pass monotonically: a passing code below a failing one is an error.
    """
    codes = sorted(levels)
    verdicts = [bool(passes(levels[code])) for code in codes]
    for lower, upper in zip(range(len(codes)), range(1, len(codes))):
        if verdicts[lower] and not verdicts[upper]:
            raise MeasureError(f"code {codes[lower]} passes and code {codes[upper]} does not")
    passing = [code for code, verdict in zip(codes, verdicts) if verdict]
    return passing[0] if passing else None


def tuning_figures(points):
    """fmin, fmax, least overlap and Kvco by band from {(band, vtune): freq_ghz}."""
    table = measure.band_table((band, vtune, freq) for (band, vtune), freq in points.items())
    fmin, fmax, overlap = measure.overlap(table)
    kvco = {row["band"]: row["kvco_mhz_v"] for row in table}
    return fmin, fmax, overlap, kvco


def worst(values, pick, name):
    """The worst of several cases, failing on none or on a value that is not a number."""
    values = list(values)
    if not values:
        raise MeasureError(f"no cases for {name}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{name} has a value that is not a number")
    return pick(values)
