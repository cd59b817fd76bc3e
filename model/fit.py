#!/usr/bin/env python3
"""Block results to model parameters"""

import argparse
import json
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import loop_linear  # noqa: E402
import measure  # noqa: E402

REFERENCE_HZ = 312.5e6
VOLTAGES = (0.30, 0.35, 0.45, 0.55, 0.65, 0.75, 0.80)
BANDS = 8

# Tuning deck: one run a point from its own operating point, read over the last 1.5 ns and checked
# against the 1.5 ns before. The survey takes every band at the reach levels and band 4 across the
# window, which decides the bands that can lock; each of those is then run at the gain levels too.
# The order runs start in the wrong order, forced by an injection, at the ends of the range.
REACH_LEVELS = (0.35, 0.75)
GAIN_LEVELS = (0.35, 0.45, 0.55, 0.65, 0.75)
OSC_SURVEY = tuple((band, vtune) for band in range(8) for vtune in REACH_LEVELS) + tuple(
    (4, vtune) for vtune in (0.30, 0.45, 0.55, 0.65, 0.80))
OSC_ORDER = ((0, 0.75), (4, 0.55), (7, 0.35))
OSC_READ = 1.5e-9
OSC_SHORTEST = 4.5e-9
OSC_DRIFT_LIMIT = 5e6
OSC_SETTLE_BAND = 5e6
OSC_AMPLITUDE_POINT = (4, 0.55)
OSC_COLUMNS = ["tank_i", "tank_q", "v(vtune)", "v(xosc.ti_p)", "tail", "v(xosc.xcore.xpi.xqp.t)",
               "v(xosc.xcore.xpq.xqp.t)", "tail_t"]
TARGETS_HZ = (9.8e9, 10.0e9, 10.2e9)

# Amplitude deck: code 0 from the tail's release, then one code up at the end of each slot. The slots
# come from the code bits the deck drove, and their lengths may differ. Each code is read over the
# last AMP_READ of its slot and checked against the AMP_READ before.
CODES = 8
AMP_READ = 1e-9
AMP_SHORTEST = 2.5e-9
AMP_GLITCH = 0.3e-9
AMP_DRIFT_LIMIT = 0.02
AMP_STEP_MIN = 1.02
AMP_STARTED = 0.95
AMP_ENVELOPE = 0.1e-9

# A flag's rise is put on the code of its slot only if the slot before was at least this long, so
# that a flag set by the code before would have risen within it. The slowest flag seen is amp_high at
# ss_hot, 6.3 ns after its step.
AMP_FLAG_WAIT = 7.5e-9

# Detector thresholds used only where the code does not move the amplitude, so that the rest of the
# model still runs; such a fit fails.
AMP_DESIGN_LOW = 0.45
AMP_DESIGN_HIGH = 0.60

# Margin above the top code's amplitude for a flag that never set
AMP_UNSEEN = 1.05

# Exit status of a fit whose only fault is the amplitude table
AMPLITUDE_FAILED = 3

# Decks whose failure the fit records in params.json and the model runs without
FAILS_ALONE = ("order", "band")

# Band step deck: the step once the directed start has settled (at ss_hot band 4 read 9.99 and then
# 9.74 GHz in the two nanoseconds before a step at 3 ns), the run after it, and the largest move
# between the last two read windows. At ss_hot the step first kicks the frequency up by 0.7 GHz for 4 ns, and 24 ns after it
# the frequency still falls by 0.7 MHz a nanosecond. A step that cannot be read leaves the model the
# run's length after the step as its settling, and the lock time, which it feeds, has no figure.
BAND_STEP_AT = {"tt": 5e-9, "ss_hot": 6e-9, "ff_cold": 5e-9}
BAND_STEP_RUN = 32e-9
BAND_DRIFT_LIMIT = 1e6
BAND_UNREAD_S = BAND_STEP_RUN

# Order during the wrong-order injection and at the end of each run
FORCED_AT = 1.0e-9
FORCED_LAG = (0.6, 0.9)
LEADING_LAG = (0.15, 0.35)

# Pump deck schedule: trim code and the end of its slot. Each code is the mean over the last 8 ns of
# its slot, and the two halves of that span must agree within 1 %. At ff_cold the sink's replica loop
# rings by 1.5 % with an 8 ns period after a trim step, which the mean takes out.
PUMP_SLOTS = ((1, 80e-9), (0, 120e-9), (2, 160e-9), (3, 200e-9))
PUMP_READ = 8e-9
PUMP_DRIFT_LIMIT = 0.01
PUMP_READY_SEARCH = (1e-9, 80e-9)
OFFSET_WINDOW = (60.8e-9, 89.6e-9)
OFFSET_CYCLES = 9
PULSE_WINDOW = (60e-9, 90e-9)

# Output range in the trim deck: the held level rises from 0.55 V to vdd over RANGE_UP and falls to
# 0 V over RANGE_DOWN. A pump's limit is the level at which its current falls to RANGE_SHARE of its
# value at 0.55 V; one that holds past the ramp's end takes the end.
RANGE_UP = (200e-9, 280e-9)
RANGE_DOWN = (280e-9, 440e-9)
RANGE_SHARE = 0.5
RANGE_MID = 0.55

# Window copy: first sample 2.5 ns after the reference edge at 35 ns, one a reference period, the
# feedback 15 ps later each cycle
WINDOW_FIRST = 35e-9 + 2.5e-9
WINDOW_PERIOD = 3.2e-9
WINDOW_STEP = 15e-12
WINDOW_SAMPLES = 17

# Divider deck window, once the Johnson counter is on its legal cycle
DIVIDER_WINDOW = (3e-9, 10e-9)

# Monitor ramps: low trip on the first ramp, high trip on the second
MONITOR_LOW = (1.2e-6, 1.49e-6)
MONITOR_HIGH = (1.49e-6, 1.77e-6)

# Filter fit band: the R1 C1 zero and the C2 pole, below the rppd distributed effects
FILTER_BAND = (1e5, 3e8)


class FitError(Exception):
    pass


def read_columns(path, names, scale="time"):
    """The scale and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: file not found")
    with open(path) as handle:
        header = handle.readline().split()
    wanted = [scale] + [name.lower() for name in names]
    if [word.lower() for word in header] != wanted:
        raise FitError(f"{path}: columns {header}, expected {wanted}")
    try:
        data = measure.read_table(path, len(wanted), 10)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def value_at(t, v, time):
    if not t[0] <= time <= t[-1]:
        raise FitError(f"no sample at {time:.4g} s")
    return float(np.interp(time, t, v))


def span_mean(t, v, start, width):
    """Time average of v from start over width."""
    inside = (t >= start) & (t <= start + width)
    if np.count_nonzero(inside) < 3 or t[0] > start or t[-1] < start + width - 1e-15:
        raise FitError(f"too few samples from {start:.4g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def rising_edges(t, v, level):
    return measure.crossings(t, v, level, "rise")


# Pump and phase detector

def reduce_pump(folder, trim_folder):
    names = ["v(vdd)", "i(vam_u)", "i(vam_d)", "v(rdy_d)", "v(xcp_d.vbn)"]
    t, data = read_columns(os.path.join(trim_folder, "trim.dat"), names)
    half = value_at(t, data["v(vdd)"], 50e-9) / 2

    # Held currents at each trim code, each read twice
    currents = {}
    for code, end in PUMP_SLOTS:
        pair = []
        for name in ("i(vam_u)", "i(vam_d)"):
            a, b = (span_mean(t, data[name], end - PUMP_READ + half * PUMP_READ / 2, PUMP_READ / 2)
                    for half in (0, 1))
            if not b > 0:
                raise FitError(f"trim {code}: {name} reads {b:.3g} A, the pump does not conduct")
            if abs(b - a) / b > PUMP_DRIFT_LIMIT:
                raise FitError(f"trim {code}: {name} moved {100 * abs(b - a) / b:.2f} % over its read")
            pair.append((a + b) / 2)
        currents[code] = tuple(pair)
    up, down = currents[1]
    nominal = (up + down) / 2
    ratios = [(sum(currents[code]) / 2) / nominal for code in range(4)]
    mismatch = max(200 * abs(a - b) / (a + b) for a, b in currents.values())

    # Ready time after the supply ramp: the later of ready rising and vbn within 1 % of its value
    rises = rising_edges(t, data["v(rdy_d)"], half)
    rises = rises[(rises > PUMP_READY_SEARCH[0]) & (rises < PUMP_READY_SEARCH[1])]
    if rises.size == 0:
        raise FitError("the pump's ready flag never rose")
    vbn = data["v(xcp_d.vbn)"]
    final = value_at(t, vbn, PUMP_READY_SEARCH[1])
    window = t <= PUMP_READY_SEARCH[1]
    outside = np.nonzero(np.abs(vbn[window] - final) > 0.01 * abs(final))[0]
    vbn_settled = float(t[window][outside[-1] + 1]) if outside.size else float(t[0])
    ready = max(float(rises[0]), vbn_settled)

    vcp_min, vcp_max = pump_range(*read_columns(os.path.join(trim_folder, "range.dat"),
                                                ["v(held)", "i(vam_u)", "i(vam_d)"]))

    names = ["v(vdd)", "i(vam_q)", "v(ready_t)", "v(up)", "v(dn)", "v(win_w)", "v(vcp)"]
    t, data = read_columns(os.path.join(folder, "pump.dat"), names)
    half = value_at(t, data["v(vdd)"], 50e-9) / 2

    # Static offset from the net charge of the locked chain over nine cycles
    span = (t >= OFFSET_WINDOW[0]) & (t <= OFFSET_WINDOW[1])
    if np.count_nonzero(span) < 100:
        raise FitError("too few samples in the static offset window")
    charge = float(np.trapezoid(data["i(vam_q)"][span], t[span]))
    offset = -charge / OFFSET_CYCLES / nominal

    # Shortest pulse at phase zero, the median of each output's pulses
    widths = []
    for name in ("v(up)", "v(dn)"):
        rise = rising_edges(t, data[name], half)
        fall = measure.crossings(t, data[name], half, "fall")
        rise = rise[(rise > PULSE_WINDOW[0]) & (rise < PULSE_WINDOW[1])]
        pulses = [float(fall[fall > edge][0] - edge) for edge in rise if np.any(fall > edge)]
        if len(pulses) < 5:
            raise FitError(f"{name}: {len(pulses)} pulses at phase zero, expected nine")
        widths.append(float(np.median(pulses)))

    samples = [(WINDOW_STEP * (cycle + 1), value_at(t, data["v(win_w)"], WINDOW_FIRST + cycle * WINDOW_PERIOD) > half)
               for cycle in range(WINDOW_SAMPLES)]
    return {
        "icp_up_a": up, "icp_dn_a": down, "trim_ratio": ratios, "mismatch_pct": mismatch,
        "static_offset_s": offset, "ready_s": ready, "reset_pulse_s": min(widths),
        "vcp_min_v": vcp_min, "vcp_max_v": vcp_max,
        "window_s": window_from_samples(samples),
    }


def pump_range(t, data):
    """The vcp levels at which the sinking pump's and the sourcing pump's currents fall to RANGE_SHARE of
    their value at RANGE_MID, on the falling and the rising ramp."""
    held = data["v(held)"]

    def limit(current, span, falling):
        inside = (t >= span[0]) & (t <= span[1])
        if np.count_nonzero(inside) < 20:
            raise FitError(f"too few samples on the output range ramp from {span[0]:.3g} s")
        level, flow = held[inside], current[inside]
        if (np.diff(level) > 0).any() if falling else (np.diff(level) < 0).any():
            raise FitError("the output range ramp does not move one way")
        reference = float(np.interp(RANGE_MID, level[::-1], flow[::-1]) if falling else np.interp(RANGE_MID, level, flow))
        if not reference > 0:
            raise FitError(f"the pump does not conduct at {RANGE_MID} V on the output range ramp")
        past = (level <= RANGE_MID) if falling else (level >= RANGE_MID)
        low = np.flatnonzero(past & (flow < RANGE_SHARE * reference))
        if low.size == 0:
            return float(level[-1])
        index = max(int(low[0]), 1)
        return float(np.interp(RANGE_SHARE * reference, [flow[index], flow[index - 1]], [level[index], level[index - 1]]))

    vcp_max = limit(data["i(vam_u)"], RANGE_UP, False)
    vcp_min = limit(data["i(vam_d)"], RANGE_DOWN, True)
    if not vcp_min < RANGE_MID < vcp_max:
        raise FitError(f"the pump's output range {vcp_min:.3f} to {vcp_max:.3f} V does not hold {RANGE_MID} V")
    return vcp_min, vcp_max


def window_from_samples(samples):
    inside = [phase for phase, flag in samples if flag]
    outside = [phase for phase, flag in samples if not flag]
    if not inside:
        raise FitError("in_window never read high")
    if not outside:
        raise FitError("in_window never fell")
    if max(inside) > min(outside):
        raise FitError("in_window came back above the first miss")
    return (max(inside) + min(outside)) / 2


# Loop filter and vtune load

def read_ac(folder, index):
    names = ["y_re", "y_im", "ya_re", "ya_im", "yt_re", "yt_im", "yb_re", "yb_im"]
    path = os.path.join(folder, f"load_{index}.dat")
    freq, data = read_columns(path, names, "frequency")
    if np.any(freq <= 0):
        raise FitError(f"{path}: frequency column is not positive")
    return freq, {key: data[f"{key}_re"] + 1j * data[f"{key}_im"] for key in ("y", "ya", "yt", "yb")}


def reduce_ac(folder):
    loads = []
    for index, vtune in enumerate(VOLTAGES):
        freq, data = read_ac(folder, index)
        omega = 2 * np.pi * freq
        high, series, resistance = loop_linear.fit_load(freq, data["y"].imag / omega, data["y"].real)
        loads.append({"vtune_v": vtune, "c_high_f": high, "c_series_f": series, "r_series_ohm": resistance,
                      "c_low_f": float(data["y"].imag[0] / omega[0])})
    freq, data = read_ac(folder, VOLTAGES.index(0.55))
    return loads, fit_filter(freq, data["ya"], data["yt"], data["yb"])


def fit_filter(freq, y_drive, y_short, y_tune):
    """R1, C1, C2, R3 and C3 of the filter from its admittances.

    With the vcp side driven and vtune shorted, the current into the short is the R3 branch, and
    what is left of the drive admittance is sC2 + sC1 / (1 + sR1C1). Multiplied out, that is linear
    in R1C1, C1 + C2 and R1C1C2.
    """
    omega = 2 * np.pi * freq
    band = (freq >= FILTER_BAND[0]) & (freq <= FILTER_BAND[1])
    if np.count_nonzero(band) < 10:
        raise FitError("too few filter points in the fit band")
    low = freq <= 1e6
    r3 = 1 / float(np.median(y_short.real[low]))
    rest = (y_drive - y_short)[band]
    s = 1j * omega[band]
    columns = np.array([-s * rest, s, s * s]).T
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([rest.real, rest.imag])
    scale = np.abs(matrix).max(axis=0)
    solution = np.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale
    time_constant, total, product = solution
    if not (time_constant > 0 and total > 0 and product > 0):
        raise FitError(f"filter fit gave R1C1 {time_constant:.3g}, C1+C2 {total:.3g}, R1C1C2 {product:.3g}")
    c2 = product / time_constant
    c1 = total - c2
    if not c1 > 0:
        raise FitError("filter fit gave no C1")
    c3 = float(np.median(y_tune.imag[low] / omega[low]))
    model = s * c2 + s * c1 / (1 + s * time_constant)
    residual = float(np.max(np.abs(model - rest) / np.abs(rest)))
    return {"r1": time_constant / c1, "c1": c1, "c2": c2, "r3": r3, "c3": max(c3, 0.0),
            "fit_residual": residual}


# Window monitor

def reduce_monitor(folder):
    names = ["v(vdd)", "v(mon_r)", "v(mon_f)", "v(low_r)", "v(low_f)", "v(high_r)", "v(high_f)", "v(xmon_r.bg_o)"]
    t, data = read_columns(os.path.join(folder, "monitor.dat"), names)
    half = value_at(t, data["v(vdd)"], 1.1e-6) / 2
    drift = abs(value_at(t, data["v(xmon_r.bg_o)"], 1.2e-6) - value_at(t, data["v(xmon_r.bg_o)"], 1.0e-6))
    if drift > 1e-3:
        raise FitError(f"monitor reference moved {drift * 1e3:.2f} mV before the ramps")

    def trip(flag, edge, ramp, span):
        times = measure.crossings(t, data[flag], half, edge)
        times = times[(times > span[0]) & (times < span[1])]
        if times.size != 1:
            raise FitError(f"{flag} crossed {times.size} times on its ramp, expected once")
        return value_at(t, data[ramp], float(times[0]))

    low = (trip("v(low_r)", "fall", "v(mon_r)", MONITOR_LOW) + trip("v(low_f)", "rise", "v(mon_f)", MONITOR_LOW)) / 2
    high = (trip("v(high_r)", "rise", "v(mon_r)", MONITOR_HIGH)
            + trip("v(high_f)", "fall", "v(mon_f)", MONITOR_HIGH)) / 2
    return {"trip_low_v": low, "trip_high_v": high}


# Divider

def stage_delay(t, source, output, source_level, output_level):
    """Median time from each output rising edge back to the source rising edge before it."""
    inputs = rising_edges(t, source, source_level)
    outputs = rising_edges(t, output, output_level)
    outputs = outputs[(outputs > DIVIDER_WINDOW[0]) & (outputs < DIVIDER_WINDOW[1])]
    if outputs.size < 2 or inputs.size < 2:
        raise FitError("too few divider edges in the window")
    delays = []
    for edge in outputs:
        before = inputs[inputs < edge]
        if before.size == 0:
            raise FitError("a divider output edge has no input edge before it")
        delays.append(edge - before[-1])
    period = float(np.median(np.diff(inputs[inputs > DIVIDER_WINDOW[0]])))
    delay = float(np.median(delays))
    if float(np.max(delays)) - float(np.min(delays)) > 0.2 * period:
        raise FitError("divider stage delay varies by more than a fifth of its input period")
    return delay


def reduce_divider(folder):
    names = ["v(cki_p)-v(cki_n)", "v(d1i_p)-v(d1i_n)", "v(d2i_p)-v(d2i_n)", "v(ck25)", "v(fb)", "v(vdd)"]
    t, data = read_columns(os.path.join(folder, "divider.dat"), names)
    half = value_at(t, data["v(vdd)"], DIVIDER_WINDOW[0]) / 2
    stages = [(names[0], names[1], 0.0, 0.0), (names[1], names[2], 0.0, 0.0), (names[2], names[3], 0.0, half),
              (names[3], names[4], half, half)]
    delays = [stage_delay(t, data[a], data[b], la, lb) for a, b, la, lb in stages]
    return {"delay_s": sum(delays), "stage_delays_s": delays}


# Oscillator

def quadrature_lag(t, vi, vq, start):
    """Delay of Q's rising crossing after I's, as a fraction of the period, from start on."""
    edges_i = rising_edges(t, vi, 0.0)
    edges_i = edges_i[edges_i >= start]
    edges_q = rising_edges(t, vq, 0.0)
    if edges_i.size < 2:
        raise FitError("too few I crossings to read the order")
    later = edges_q[edges_q > edges_i[0]]
    if later.size == 0:
        raise FitError("no Q crossing to read the order")
    return float((later[0] - edges_i[0]) / (edges_i[1] - edges_i[0]))


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None


def read_points(folder):
    """The (band, vtune) list that a tuning deck ran, in its order."""
    path = os.path.join(folder, "points.json")
    points = read_json(path)
    if not isinstance(points, list) or not points or not all(
            isinstance(point, list) and len(point) == 2 for point in points):
        raise FitError(f"{path}: expected a list of [band, vtune] pairs")
    return [(int(band), round(float(vtune), 6)) for band, vtune in points]


def point_frequency(t, data, band, vtune, read, check):
    try:
        freq = measure.frequency(t, data["tank_i"], 0.0, *read, min_cycles=12)
        early = measure.frequency(t, data["tank_i"], 0.0, *check, min_cycles=12)
    except measure.MeasureError as error:
        raise FitError(f"band {band} at {vtune} V: {error}") from None
    return float(freq), float(early)


def reach_table(measured):
    """Frequency at each reach level by band, every band measured."""
    found = {(band, round(vtune, 6)): freq for band, vtune, freq in measured}
    table = {}
    for band in range(BANDS):
        missing = [level for level in REACH_LEVELS if (band, level) not in found]
        if missing:
            raise FitError(f"band {band} has no run at {', '.join(str(level) for level in missing)} V, so whether"
                           " it can lock is not known")
        table[band] = [found[(band, level)] for level in REACH_LEVELS]
    for band in range(1, BANDS):
        if not all(table[band][k] > table[band - 1][k] for k in range(len(REACH_LEVELS))):
            raise FitError(f"band {band} is not above band {band - 1} at the reach levels")
    return table


def lockable_bands(measured, targets=TARGETS_HZ):
    """Bands that reach a target between the reach levels, from measured points only."""
    table = reach_table(measured)
    return [band for band in range(BANDS) if any(table[band][0] <= target <= table[band][-1] for target in targets)]


def gain_points(survey):
    """Runs that the gain levels still need in each band that can lock, from the survey's points."""
    done = {(band, round(vtune, 6)) for band, vtune, _ in survey}
    return [(band, level) for band in lockable_bands(survey) for level in GAIN_LEVELS if (band, level) not in done]


def band_gains(measured, targets=TARGETS_HZ):
    """Oscillator gain at the reach and mid levels of each band that can lock, by finite differences
    on its own settled points 0.1 V apart."""
    found = {(band, round(vtune, 6)): freq for band, vtune, freq in measured}
    step = GAIN_LEVELS[1] - GAIN_LEVELS[0]
    gains = []
    for band in lockable_bands(measured, targets):
        missing = [level for level in GAIN_LEVELS if (band, level) not in found]
        if missing:
            raise FitError(f"band {band} can lock but has no run at {', '.join(str(level) for level in missing)} V")
        f = [found[(band, level)] for level in GAIN_LEVELS]
        if any(b <= a for a, b in zip(f, f[1:])):
            raise FitError(f"band {band} does not rise with vtune over its gain levels")
        kvco = [(-3 * f[0] + 4 * f[1] - f[2]) / (2 * step), (f[3] - f[1]) / (2 * step),
                (3 * f[4] - 4 * f[3] + f[2]) / (2 * step)]
        if min(kvco) <= 0:
            raise FitError(f"band {band} has a gain that is not positive")
        gains.append({"band": band, "vtune_v": list(GAIN_LEVELS), "freq_hz": f,
                      "kvco_vtune_v": [GAIN_LEVELS[0], GAIN_LEVELS[2], GAIN_LEVELS[4]], "kvco_hz_v": kvco})
    if not gains:
        raise FitError("no band can lock")
    return gains


def calibrated_code(table):
    """The code at which the sequencer stops stepping: the first at or above amp_low, else the top."""
    for code, amplitude in enumerate(table["amplitude_v"]):
        if amplitude >= table["amp_low_v"]:
            return code
    return CODES - 1


def read_windows(t, band, vtune):
    """Read and check windows at the end of a tuning run."""
    stop = float(t[-1])
    if stop < OSC_SHORTEST - 1e-12:
        raise FitError(f"band {band} at {vtune} V: the run stopped at {stop:.3g} s")
    return (stop - OSC_READ, stop), (stop - 2 * OSC_READ, stop - OSC_READ)


def reduce_oscillator(folder, forced=False):
    """Tuning points of a deck: settled frequencies, or with forced set, the order after a start
    forced into the wrong order."""
    names = OSC_COLUMNS
    points = read_points(folder)
    measured, drifts, settles, lags, thermal = [], [], [], [], []
    amplitude = tail = None
    for index, (band, vtune) in enumerate(points):
        t, data = read_columns(os.path.join(folder, f"point_{index}.dat"), names)
        read, check = read_windows(t, band, vtune)
        span = (t >= read[0]) & (t <= read[1])
        held = float(np.mean(data["v(vtune)"][span]))
        if abs(held - vtune) > 2e-3:
            raise FitError(f"band {band}: vtune reads {held:.4f} V, expected {vtune} V")
        freq, early = point_frequency(t, data, band, vtune, read, check)
        lags.append(quadrature_lag(t, data["tank_i"], data["tank_q"], t[-1] - 0.5e-9))

        if forced:
            # Q ahead during the injection, and the time the frequency took to settle after it
            lag_forced = quadrature_lag(t, data["tank_i"], data["tank_q"], FORCED_AT)
            if not FORCED_LAG[0] < lag_forced < FORCED_LAG[1]:
                raise FitError(f"band {band} at {vtune} V: the injection did not force the wrong order"
                               f" (Q lags I by {lag_forced:.2f} of a period)")
            late = 0.0
            for end in np.arange(1e-9, read[1] + 0.5e-12, 0.25e-9):
                try:
                    window = measure.frequency(t, data["tank_i"], 0.0, end - 1e-9, end, min_cycles=6)
                except measure.MeasureError:
                    late = end
                    continue
                if abs(window - freq) > OSC_SETTLE_BAND:
                    late = end
            settles.append(float(late))
            continue

        # Frequency, with the window before as the settling check
        if abs(freq - early) > OSC_DRIFT_LIMIT:
            raise FitError(f"band {band} at {vtune} V still drifting ({(freq - early) / 1e6:.1f} MHz)")
        measured.append([band, vtune, float(freq)])
        drifts.append(float(freq - early))
        end = t >= t[-1] - 1e-9
        thermal.append((float(np.mean((data["v(xosc.xcore.xpi.xqp.t)"][end] + data["v(xosc.xcore.xpq.xqp.t)"][end]) / 2)),
                        float(np.mean(data["tail_t"][end]))))
        if (band, vtune) == OSC_AMPLITUDE_POINT:
            side = data["v(xosc.ti_p)"][span]
            amplitude = float(side.max() - side.min()) / 2
            tail = float(np.mean(data["tail"][span]))

    leading = sum(1 for lag in lags if LEADING_LAG[0] < lag < LEADING_LAG[1])
    leads = int(leading == len(lags))
    if forced:
        return {"ring_s": max(settles), "lag_end": lags, "i_leads_after_wrong_start": leads,
                "recovered_starts": [leading, len(lags)]}
    return {"measured": measured, "drift_hz": drifts, "amplitude_v": amplitude, "tail_a": tail,
            "thermal_end": {"t_core_k": float(np.mean([pair[0] for pair in thermal])),
                            "t_tail_k": float(np.mean([pair[1] for pair in thermal]))},
            "lag_end": lags, "i_leads_from_rest": leads, "directed_starts": [leading, len(lags)]}


def directed_share(leading, starts):
    """Share of starts that the directed start decides, from the starts that ended with I leading.

    The model takes a start that the directed start does not decide as either order with equal odds,
    so a share s leaves (1 - s) / 2 of the starts wrong.
    """
    if starts < 1 or not 0 <= leading <= starts:
        raise FitError(f"{leading} of {starts} starts cannot give a directed share")
    return max(0.0, 2.0 * leading / starts - 1.0)


def band_step_at(corner):
    return BAND_STEP_AT.get(corner, max(BAND_STEP_AT.values()))


def reduce_band_step(folder, step_at):
    """Settling of the frequency after the band step: the time from the step after which every 1 ns
    window lies within OSC_SETTLE_BAND of the run's final frequency, itself checked against the
    window before it."""
    path = os.path.join(folder, "points.json")
    points = read_json(path)
    if not (isinstance(points, list) and len(points) == 1 and isinstance(points[0], list) and len(points[0]) == 3):
        raise FitError(f"{path}: expected one [band, vtune, new band] step")
    band, vtune, after = int(points[0][0]), float(points[0][1]), int(points[0][2])
    t, data = read_columns(os.path.join(folder, "point_0.dat"), OSC_COLUMNS)
    return band_settling(t, data["tank_i"], step_at, band, vtune, after)


def band_settling(t, tank, step_at, band=4, vtune=0.55, after=3):
    label = f"band {band} to {after} at {vtune} V"
    read, check = read_windows(t, band, vtune)
    try:
        final = measure.frequency(t, tank, 0.0, *read, min_cycles=12)
        early = measure.frequency(t, tank, 0.0, *check, min_cycles=12)
        before = measure.frequency(t, tank, 0.0, step_at - 1e-9, step_at, min_cycles=6)
    except measure.MeasureError as error:
        raise FitError(f"{label}: {error}") from None
    if abs(final - early) > BAND_DRIFT_LIMIT:
        raise FitError(f"{label}: the frequency still moves {(final - early) / 1e6:.1f} MHz at the end of the run")
    if (final - before) * (after - band) <= 0:
        raise FitError(f"{label}: the frequency moved from {before / 1e9:.4f} to {final / 1e9:.4f} GHz, the wrong way")
    late = step_at
    for end in np.arange(step_at + 1e-9, read[1] + 0.5e-12, 0.25e-9):
        try:
            window = measure.frequency(t, tank, 0.0, end - 1e-9, end, min_cycles=6)
        except measure.MeasureError:
            late = end
            continue
        if abs(window - final) > OSC_SETTLE_BAND:
            late = end
    if late > read[0]:
        raise FitError(f"{label}: the frequency settled only in the read window")
    return {"settle_s": float(late - step_at), "before_hz": float(before), "after_hz": float(final)}


class AmplitudeError(FitError):
    """A tail code that does not raise the amplitude, with the table as measured."""

    def __init__(self, message, table):
        super().__init__(message)
        self.table = table


def amplitude_slots(t, bits, half):
    """Read window, check window, start and end of each code's slot, from the code bits driven."""
    driven = sum((np.asarray(bit) > half).astype(int) << index for index, bit in enumerate(bits))
    changes = np.flatnonzero(np.diff(driven)) + 1
    bounds = np.concatenate(([0], changes, [len(t) - 1]))
    segments = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        code, start, end = int(driven[first]), float(t[first]), float(t[last])
        if end - start < AMP_GLITCH and 0 < first:
            continue
        if segments and segments[-1][0] == code:
            segments[-1][2] = end
        else:
            segments.append([code, start, end])
    codes = [segment[0] for segment in segments]
    if codes != list(range(CODES)):
        raise FitError(f"the deck drove tail codes {' '.join(str(code) for code in codes)}, not 0 to {CODES - 1}"
                       " in turn")
    slots = []
    for code, start, end in segments:
        if end - start < AMP_SHORTEST - 1e-12:
            raise FitError(f"the slot of tail code {code} lasts {(end - start) * 1e9:.2f} ns, under"
                           f" {AMP_SHORTEST * 1e9:.1f} ns")
        slots.append(((end - AMP_READ, end), (end - 2 * AMP_READ, end - AMP_READ), 0.0 if code == 0 else start, end))
    return slots


def side_amplitude(t, sides, span):
    """Mean half peak-to-peak swing of the tank sides over span."""
    inside = (t >= span[0]) & (t <= span[1])
    if np.count_nonzero(inside) < 20:
        raise FitError(f"too few samples from {span[0]:.4g} s")
    return float(np.mean([(side[inside].max() - side[inside].min()) / 2 for side in sides]))


def flag_rise(t, flag, level):
    """First rising crossing of a flag, or None; a flag that falls again fails."""
    rises = rising_edges(t, flag, level)
    falls = measure.crossings(t, flag, level, "fall")
    if rises.size == 0:
        return None
    if rises.size > 1 or np.any(falls > rises[0]):
        raise FitError("a detector flag fell again while the code rose")
    return float(rises[0])


def reduce_amplitude(folder):
    names = ["v(xosc.ti_p)", "v(xosc.ti_n)", "v(xosc.tq_p)", "v(xosc.tq_n)", "tail", "v(amp_low)", "v(amp_high)",
             "v(vdd)", "v(tail_code0)", "v(tail_code1)", "v(tail_code2)"]
    t, data = read_columns(os.path.join(folder, "amp.dat"), names)
    half = value_at(t, data["v(vdd)"], 1e-9) / 2
    sides = [data[name] for name in names[:4]]
    slots = amplitude_slots(t, [data[f"v(tail_code{bit})"] for bit in range(3)], half)

    # Each code's swing and current
    rows = []
    for code, (read, check, start, end) in enumerate(slots):
        amplitude = side_amplitude(t, sides, read)
        before = side_amplitude(t, sides, check)
        if abs(amplitude - before) > AMP_DRIFT_LIMIT * amplitude:
            raise FitError(f"tail code {code}: the amplitude still moves "
                           f"({100 * (amplitude - before) / amplitude:+.1f} % over {AMP_READ * 1e9:.0f} ns)")
        rows.append({"code": code, "amplitude_v": amplitude, "tail_a": span_mean(t, data["tail"], read[0], AMP_READ),
                     "start_s": start, "end_s": end})

    # Start-up: the tank's differential envelope at 95 % of code 0's
    tank = np.abs(data["v(xosc.ti_p)"] - data["v(xosc.ti_n)"]) / 2
    settled = float(np.max(tank[(t >= slots[0][0][0]) & (t <= slots[0][0][1])]))
    started = None
    for end in np.arange(AMP_ENVELOPE, slots[0][3] + 1e-15, AMP_ENVELOPE / 2):
        window = (t >= end - AMP_ENVELOPE) & (t <= end)
        if np.any(window) and float(np.max(tank[window])) >= AMP_STARTED * settled:
            started = float(end)
            break
    if started is None:
        raise FitError("the tank never reached its code 0 swing")

    flags = {name: flag_rise(t, data[f"v({name})"], half) for name in ("amp_low", "amp_high")}
    return fit_amplitude(rows, flags, started)


def threshold_from(rows, rise, name, started):
    """Threshold between the last code below a flag and the first above, and the flag's delay."""
    if rise is None:
        top = rows[-1]["amplitude_v"]
        return {f"{name}_v": AMP_UNSEEN * top, f"{name}_seen": 0}
    code = max(row["code"] for row in rows if row["start_s"] <= rise)
    if code > 0 and "end_s" in rows[code - 1]:
        wait = rows[code - 1]["end_s"] - rows[code - 1]["start_s"]
        if wait < AMP_FLAG_WAIT - 1e-12:
            raise FitError(f"{name} rose in the slot of tail code {code}, after a slot of {wait * 1e9:.1f} ns,"
                           f" too short to tell it from a late rise at code {code - 1}")
    below = rows[code - 1]["amplitude_v"] if code > 0 else 0.0
    above = rows[code]["amplitude_v"]
    delay = rise - (rows[code]["start_s"] if code > 0 else started)
    return {f"{name}_v": (below + above) / 2, f"{name}_seen": 1, f"{name}_bracket_v": [below, above],
            f"{name}_delay_s": max(delay, 0.0)}


def fit_amplitude(rows, flags, started):
    """Amplitude and tail current by code, and the detector's thresholds and delay.

    rows hold code, amplitude_v, tail_a and start_s for codes 0 to 7; flags the first rise of amp_low
    and amp_high or None. A code missing or a step that does not raise the amplitude fails.
    """
    codes = sorted(row["code"] for row in rows)
    missing = sorted(set(range(CODES)) - set(codes))
    if missing:
        raise FitError(f"no amplitude at tail code {', '.join(str(code) for code in missing)}")
    if len(codes) != CODES:
        raise FitError("a tail code was read twice")
    rows = sorted(rows, key=lambda row: row["code"])
    amplitudes = [row["amplitude_v"] for row in rows]
    currents = [row["tail_a"] for row in rows]
    if min(amplitudes) <= 0 or min(currents) <= 0:
        raise FitError("an amplitude or tail current is not positive")
    result = {"codes": codes, "amplitude_v": amplitudes, "tail_a": currents, "startup_s": started}
    for code in range(1, CODES):
        ratio = amplitudes[code] / amplitudes[code - 1]
        if ratio < AMP_STEP_MIN:
            raise AmplitudeError(f"tail code {code - 1} to {code} moves the amplitude by {100 * (ratio - 1):+.1f} %"
                                 f" ({amplitudes[code - 1]:.3f} to {amplitudes[code]:.3f} V), so the code does"
                                 " not set the amplitude", result)
    result.update(threshold_from(rows, flags.get("amp_low"), "amp_low", started))
    result.update(threshold_from(rows, flags.get("amp_high"), "amp_high", started))
    delays = [result[key] for key in ("amp_low_delay_s", "amp_high_delay_s") if key in result]
    result["detector_delay_s"] = max(delays) if delays else 0.0
    return result


def amplitude_fallback(error):
    """The measured table of a code that does not move the amplitude, with the design thresholds."""
    result = dict(error.table)
    result.update({"amp_low_v": AMP_DESIGN_LOW, "amp_high_v": AMP_DESIGN_HIGH, "amp_low_seen": 0,
                   "amp_high_seen": 0, "detector_delay_s": 0.0,
                   "fault": f"{error}; thresholds are the design values, not measured"})
    return result


def merge_oscillator(order, survey, extra, band_step):
    """The forced starts' order with the survey's points, a further tuning deck's and the band step.

    Without the forced starts (order is None) the recovery after a wrong start is not known, and the
    model takes none.
    """
    if survey["amplitude_v"] is None:
        raise FitError(f"no tuning point at band {OSC_AMPLITUDE_POINT[0]} and {OSC_AMPLITUDE_POINT[1]} V")
    merged = dict(survey)
    if extra is not None:
        merged["measured"] = survey["measured"] + extra["measured"]
        merged["drift_hz"] = survey["drift_hz"] + extra["drift_hz"]
        merged["lag_end"] = survey["lag_end"] + extra["lag_end"]
        merged["i_leads_from_rest"] = min(survey["i_leads_from_rest"], extra["i_leads_from_rest"])
        merged["directed_starts"] = [a + b for a, b in zip(survey["directed_starts"], extra["directed_starts"])]
    merged["directed_share"] = directed_share(*merged["directed_starts"])
    merged["settle_s"] = band_step["settle_s"]
    merged["band_step_hz"] = [band_step["before_hz"], band_step["after_hz"]]
    if order is None:
        merged.update({"i_leads_after_wrong_start": 0, "recovered_starts": [0, 0], "lag_forced_end": [],
                       "ring_s": 0.0})
        return merged
    merged["i_leads_after_wrong_start"] = order["i_leads_after_wrong_start"]
    merged["recovered_starts"] = order["recovered_starts"]
    merged["lag_forced_end"] = order["lag_end"]
    merged["ring_s"] = order["ring_s"]
    return merged


def fit_tuning(measured, voltages=VOLTAGES, bands=BANDS):
    """LC fit of the measured points and the full band and vtune table.

    1/f^2 = (2 pi)^2 L (C_fixed + band C_unit + C_var(vtune)) is linear in a common term, a term a
    band and one varactor term for each measured vtune but 0.55 V, whose term the common one takes.
    Between the measured levels the varactor term follows a shape-preserving cubic, so every band
    rises with vtune wherever the measured band does.
    """
    levels = sorted({round(vtune, 6) for _, vtune, _ in measured})
    if 0.55 not in levels:
        raise FitError("the fit needs a point at 0.55 V")
    others = [level for level in levels if level != 0.55]
    rows, target = [], []
    for band, vtune, freq in measured:
        row = [1.0, float(band)] + [0.0] * len(others)
        if round(vtune, 6) != 0.55:
            row[2 + others.index(round(vtune, 6))] = 1.0
        rows.append(row)
        target.append(1 / freq ** 2)
    rows = np.array(rows)
    if rows.shape[0] < rows.shape[1] + 1 or np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise FitError("the measured points do not determine every term of the LC fit")
    scale = 1e-20
    solution = np.linalg.lstsq(rows, np.array(target) / scale, rcond=None)[0] * scale
    common, per_band = solution[0], solution[1]
    if not per_band < 0:
        raise FitError("the LC fit has the bands running the wrong way")
    terms = dict(zip(others, solution[2:]))
    terms[0.55] = 0.0
    varactor = [terms[level] for level in levels]
    if np.any(np.diff(varactor) >= 0):
        raise FitError("the fitted varactor term does not fall with vtune")
    if not levels[0] <= voltages[0] and voltages[-1] <= levels[-1]:
        raise FitError(f"the measured levels {levels[0]} to {levels[-1]} V do not span the table")

    def inverse_square(band, vtune):
        return common + per_band * band + loop_linear.pchip(levels, varactor, vtune)

    table = [[float(1 / math.sqrt(inverse_square(band, vtune))) for vtune in voltages] for band in range(bands)]
    residual = max(abs(1 / math.sqrt(inverse_square(band, vtune)) - freq) for band, vtune, freq in measured)

    # Measured points replace the fit where they fall on the table. Between them the fit's error is
    # carried linearly, and beyond the last of a band held, so the fit gives only the shape there.
    for band in range(bands):
        points = sorted((vtune, freq - table[band][index]) for b, vtune, freq in measured if b == band
                        for index, level in enumerate(voltages) if abs(level - vtune) < 1e-6)
        if points:
            errors = np.interp(voltages, [vtune for vtune, _ in points], [error for _, error in points])
            table[band] = [float(freq + error) for freq, error in zip(table[band], errors)]
    for band, row in enumerate(table):
        if any(b <= a for a, b in zip(row, row[1:])):
            raise FitError(f"band {band} does not rise with vtune once its measured points replace the LC fit")

    # Terms in s^2: L (C_fixed + C_var(0.55 V)), L C_unit, and L C_var less its value at 0.55 V
    return table, {"common_s2": float(common), "band_s2": float(per_band), "vtune_v": levels,
                   "vtune_s2": [float(value) for value in varactor], "residual_hz": float(residual)}


def build_params(corner, pump, loads, filter_values, monitor, divider, oscillator, amplitude, faults=None):
    """params.json of the shared interface; every value comes from a measurement."""
    table, lc = fit_tuning(oscillator["measured"])
    gains = band_gains(oscillator["measured"])
    return {
        "corner": corner,
        "source": "schematic",
        "pump": {key: pump[key] for key in ("icp_up_a", "icp_dn_a", "trim_ratio", "static_offset_s", "ready_s",
                                            "mismatch_pct", "vcp_min_v", "vcp_max_v")},
        "pfd": {"reset_pulse_s": pump["reset_pulse_s"], "window_s": pump["window_s"]},
        "filter": {key: filter_values[key] for key in ("r1", "c1", "c2", "r3", "c3")},
        "filter_source": "AC run of the lpf block at the corner, fitted; fit residual "
                         f"{filter_values['fit_residual']:.3g}",
        "vtune_load": loads,
        "vco": {
            "vtune_v": list(VOLTAGES),
            "freq_hz": table,
            "measured": oscillator["measured"],
            "lc_fit": lc,
            "band_gains": gains,
            "amplitude_v": oscillator["amplitude_v"],
            "tail_a": oscillator["tail_a"],
            "i_leads_after_wrong_start": oscillator["i_leads_after_wrong_start"],
            "i_leads_from_rest": oscillator["i_leads_from_rest"],
            "settle_s": oscillator["settle_s"],
            "directed_share": oscillator["directed_share"],
            "directed_starts": oscillator["directed_starts"],
            "recovered_starts": oscillator["recovered_starts"],
            "band_step_hz": oscillator["band_step_hz"],
            "thermal_end": oscillator["thermal_end"],
            "amplitude_by_code_v": amplitude["amplitude_v"],
            "tail_by_code_a": amplitude["tail_a"],
            "amp_low_v": amplitude["amp_low_v"],
            "amp_high_v": amplitude["amp_high_v"],
            "detector_delay_s": amplitude["detector_delay_s"],
            "startup_s": amplitude["startup_s"],
            "amplitude_fit": {key: value for key, value in amplitude.items()
                              if key not in ("amplitude_v", "tail_a", "codes")},
        },
        "divider": {"delay_s": divider["delay_s"], "stage_delays_s": divider["stage_delays_s"]},
        "monitor": {"trip_low_v": monitor["trip_low_v"], "trip_high_v": monitor["trip_high_v"]},
        "reference": {"freq_hz": REFERENCE_HZ},
        "faults": dict(faults or {}),
    }


def check_params(params):
    """Every value is a finite number where one is expected."""
    def walk(value, path):
        if isinstance(value, dict):
            for key, item in value.items():
                walk(item, f"{path}.{key}")
        elif isinstance(value, list):
            if not value:
                raise FitError(f"{path} is empty")
            for index, item in enumerate(value):
                walk(item, f"{path}[{index}]")
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            if not math.isfinite(value):
                raise FitError(f"{path} is not finite")
        elif not isinstance(value, str):
            raise FitError(f"{path} has an unexpected type")
    walk(params, "params")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True, help="folder holding the block decks' run folders")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--failed", default="", help="comma-separated decks that failed to run")
    args = parser.parse_args(argv)
    failed = [name for name in args.failed.split(",") if name]
    try:
        print("fit: pump and phase detector", flush=True)
        pump = reduce_pump(os.path.join(args.runs, "pump"), os.path.join(args.runs, "trim"))
        print("fit: loop filter and vtune load", flush=True)
        loads, filter_values = reduce_ac(os.path.join(args.runs, "ac"))
        print("fit: window monitor", flush=True)
        monitor = reduce_monitor(os.path.join(args.runs, "mon"))
        print("fit: divider", flush=True)
        divider = reduce_divider(os.path.join(args.runs, "div"))
        print("fit: oscillator amplitude by tail code", flush=True)
        fault = None
        try:
            amplitude = reduce_amplitude(os.path.join(args.runs, "amp"))
        except AmplitudeError as error:
            amplitude = amplitude_fallback(error)
            fault = amplitude["fault"]
            print(f"fit: error: amplitude: {fault}", file=sys.stderr, flush=True)
        unknown = [name for name in failed if name not in FAILS_ALONE]
        if unknown:
            raise FitError(f"deck {', '.join(unknown)} failed, and the fit needs it")
        print("fit: oscillator order after a wrong start", flush=True)
        faults = {}
        order = None
        if "order" in failed:
            faults["order"] = "ngspice failed in it"
        else:
            try:
                order = reduce_oscillator(os.path.join(args.runs, "order"), forced=True)
            except FitError as error:
                faults["order"] = str(error)
        if order is None:
            print(f"fit: error: order: {faults['order']}; the model takes no recovery after a wrong start",
                  file=sys.stderr, flush=True)
        print("fit: oscillator tuning", flush=True)
        survey = reduce_oscillator(os.path.join(args.runs, "osc"))
        extra = os.path.join(args.runs, "kvco")
        print("fit: band step", flush=True)
        if "band" in failed:
            faults["band"] = "ngspice failed in it"
        else:
            try:
                band_step = reduce_band_step(os.path.join(args.runs, "band"), band_step_at(args.corner))
            except FitError as error:
                faults["band"] = str(error)
        if "band" in faults:
            band_step = {"settle_s": BAND_UNREAD_S, "before_hz": 0.0, "after_hz": 0.0}
            print(f"fit: error: band step: {faults['band']}; the model takes {BAND_UNREAD_S * 1e9:.0f} ns",
                  file=sys.stderr, flush=True)
        oscillator = merge_oscillator(order, survey, reduce_oscillator(extra) if os.path.isdir(extra) else None,
                                      band_step)
        params = build_params(args.corner, pump, loads, filter_values, monitor, divider, oscillator, amplitude,
                              faults)
        check_params(params)
    except FitError as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1

    lc = params["vco"]["lc_fit"]
    print(f"fit: icp up {pump['icp_up_a'] * 1e6:.2f} uA, down {pump['icp_dn_a'] * 1e6:.2f} uA, trim ratios "
          + " ".join(f"{ratio:.4f}" for ratio in pump["trim_ratio"]))
    print(f"fit: pump output range {pump['vcp_min_v']:.3f} to {pump['vcp_max_v']:.3f} V (current at"
          f" {100 * RANGE_SHARE:.0f} % of its value at {RANGE_MID} V)")
    print(f"fit: filter " + " ".join(f"{key}={params['filter'][key]:.4g}" for key in params["filter"]))
    for band, vtune, freq in params["vco"]["measured"]:
        print(f"fit: band {band} at {vtune:.2f} V: {freq / 1e9:.5f} GHz measured")
    for band, row in enumerate(params["vco"]["freq_hz"]):
        print(f"fit: band {band} table " + " ".join(f"{freq / 1e9:.4f}" for freq in row))
    vco = params["vco"]
    print(f"fit: LC fit residual {lc['residual_hz'] / 1e6:.3f} MHz, band step settling {vco['settle_s'] * 1e9:.2f} ns"
          f" ({vco['band_step_hz'][0] / 1e9:.4f} to {vco['band_step_hz'][1] / 1e9:.4f} GHz)")
    print(f"fit: I leads Q in {vco['directed_starts'][0]} of {vco['directed_starts'][1]} starts from rest, directed"
          f" share {vco['directed_share']:.3f}; I leads after {vco['recovered_starts'][0]} of"
          f" {vco['recovered_starts'][1]} forced wrong starts, so the model takes"
          f" {'a recovery' if vco['i_leads_after_wrong_start'] else 'no recovery'}")
    for entry in params["vco"]["band_gains"]:
        print(f"fit: band {entry['band']} can lock, gain " + ", ".join(
            f"{kvco / 1e6:.0f} MHz/V at {vtune:.2f} V" for vtune, kvco in zip(entry["kvco_vtune_v"], entry["kvco_hz_v"])))
    for code, (volts, amps) in enumerate(zip(amplitude["amplitude_v"], amplitude["tail_a"])):
        print(f"fit: tail code {code}: {amps * 1e3:.3f} mA, {volts:.4f} V a side")
    print(f"fit: amp_low {amplitude['amp_low_v']:.4f} V (seen {amplitude['amp_low_seen']}), amp_high"
          f" {amplitude['amp_high_v']:.4f} V (seen {amplitude['amp_high_seen']}), detector delay"
          f" {amplitude['detector_delay_s'] * 1e9:.2f} ns, start-up {amplitude['startup_s'] * 1e9:.2f} ns")
    with open(args.out, "w") as handle:
        json.dump(params, handle, indent=1)
    print(f"fit: wrote {args.out}")
    if fault:
        print("fit: the amplitude fit failed; params.json carries the measured table and the design thresholds",
              file=sys.stderr)
        return AMPLITUDE_FAILED
    return 0


if __name__ == "__main__":
    sys.exit(main())
