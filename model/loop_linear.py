#!/usr/bin/env python3
"""Linear loop figures"""

import argparse
import csv
import json
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
FREF = 312.5e6
N = 32
ICP = 440e-6
ICP_TRIMS = (0.75, 1.0, 1.5, 1.75)
CORNERS = ("tt", "ss_hot", "ff_cold")
TARGETS = (9.8e9, 10.0e9, 10.2e9)
LOCK_WINDOW = (0.35, 0.75)
LOW_END = 0.35

# R1 strips are the pump reference's rppd w=2u l=10.115u, 1.35 kOhm at typical sheet
STRIP = 1.35e3
FILTER = {"r1": 4 / 3 * STRIP, "c1": 130e-12, "c2": 3.75e-12, "r3": 2.0e3, "c3": 0.0}

# Band search counts: eighths of an fb period over 40 clk_ref4 cycles, 1280 on target
COUNT_TARGET = 1280
PRESET_MID = 0.55
BANDWIDTH_LIMITS = (4.0, 10.0)

# Slope at which the sequencer keeps the nominal trim, in counts per 0.2 V. It is the logic's
# SLOPE_NOMINAL, chosen with --search-slope over the three corners.
SLOPE_NOMINAL = 32.0

# Counts either way that the sequencer's slope can read from the computed one
SLOPE_SPREAD = 2.0

# Fixed wire estimates of qpll_top on the pump and control nodes
WIRE_VCP = 20e-15
WIRE_VTUNE = 20e-15


def read_table(path):
    if not os.path.isfile(path):
        raise SystemExit(f"loop_linear: {path} not found")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"loop_linear: {path} has no rows")
    return rows


def read_load(path):
    """Varactor load on vtune by corner and vtune, as frequency, capacitance and conductance arrays."""
    table = {}
    for row in read_table(path):
        key = (row["corner"], round(float(row["vtune_v"]), 3))
        table.setdefault(key, []).append((float(row["freq_hz"]), float(row["c_f"]), float(row["g_s"])))
    return {key: np.array(sorted(points)).T for key, points in table.items()}


def fit_load(freq, cap, conductance):
    """Fit a capacitor beside a series RC to a measured admittance.

    The varactor gates are fed through 20 kOhm, so the load falls from its low-frequency value to the
    gate capacitance seen through the feed resistors above a few MHz.
    """
    low = cap[0]
    high = float(np.interp(np.log10(1e8), np.log10(freq), cap))
    series = max(low - high, 1e-18)
    omega = 2 * np.pi * 1e6
    resistance = float(np.interp(np.log10(1e6), np.log10(freq), conductance)) / (omega * series) ** 2
    return high, series, resistance


def read_kvco(path):
    rows = read_table(path)
    points = sorted((float(row["vtune_v"]), float(row["freq_hz"])) for row in rows)
    volts = np.array([point[0] for point in points])
    freqs = np.array([point[1] for point in points])
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise SystemExit(f"loop_linear: {path} must rise in vtune and frequency")
    return volts, freqs


def kvco_at(volts, freqs, vtune):
    slopes = np.diff(freqs) / np.diff(volts)
    middles = (volts[:-1] + volts[1:]) / 2
    return float(np.interp(vtune, middles, slopes))


def polynomial_add(a, b):
    return np.polyadd(np.atleast_1d(a), np.atleast_1d(b))


class Loop:
    """Open-loop gain of pump, filter, varactor load and VCO as a ratio of polynomials in s."""

    def __init__(self, icp, kvco, r1, c1, c2, r3, c3, load, n=N):
        c_high, c_series, r_series = load

        # Load on vtune: C3, wire and gate capacitance, beside the series RC of the gate feeds
        c_shunt = c3 + WIRE_VTUNE + c_high
        load_num = polynomial_add(np.polymul([c_shunt, 0], [r_series * c_series, 1]), [c_series, 0])
        load_den = np.array([r_series * c_series, 1.0])

        # Branch through R3: admittance 1 / (r3 + 1/Y_load)
        branch_num = load_num
        branch_den = polynomial_add(r3 * load_num, load_den)

        # Pump node admittance: C2, wire, the R1 C1 zero branch and the R3 branch
        zero_num = np.array([c1, 0.0])
        zero_den = np.array([r1 * c1, 1.0])
        num = polynomial_add(np.polymul(np.polymul([c2 + WIRE_VCP, 0], zero_den), branch_den),
                             polynomial_add(np.polymul(zero_num, branch_den), np.polymul(branch_num, zero_den)))
        den = np.polymul(zero_den, branch_den)

        # vtune over vcp is load_den / branch_den, so vtune over pump current is den / num times that.
        # The varactors sit between vtune and gates held behind the feeds, so they see the c_high share
        # of a fast step at once and the rest through the feeds: (1 + s share tau) / (1 + s tau) of vtune,
        # whose denominator cancels load_den.
        share = c_high / (c_high + c_series)
        self.gain = icp * kvco / n
        self.forward_num = np.polymul(den, [share * r_series * c_series, 1.0])
        self.forward_den = np.polymul(np.polymul(num, branch_den), [1.0, 0.0])

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.gain * np.polyval(self.forward_num, s) / np.polyval(self.forward_den, s)

    def figures(self):
        f = np.logspace(4, 9.5, 40001)
        gain = self.open_loop(f)
        closed = np.abs(gain / (1 + gain))
        below = np.nonzero(np.abs(gain) < 1)[0]
        if below.size == 0:
            raise SystemExit("loop_linear: no crossover below 3 GHz")
        cross = below[0]
        margin = 180 + np.degrees(np.angle(gain[cross]))
        peak = int(np.argmax(closed))
        corner = peak + np.nonzero(closed[peak:] < 2 ** -0.5)[0][0]
        return {
            "crossover_mhz": f[cross] / 1e6,
            "phase_margin_deg": float(margin),
            "bandwidth_mhz": f[corner] / 1e6,
            "peaking_db": float(20 * np.log10(closed[peak])),
        }

    def step_error(self, times, step):
        """Phase error after a phase step, from the poles of 1 / (1 + G)."""
        numerator = self.forward_den
        denominator = polynomial_add(self.forward_den, self.gain * self.forward_num)
        numerator = np.polymul(numerator, [1.0])
        poles = np.roots(denominator)
        if np.any(poles.real > 0):
            return np.full(len(times), np.inf)

        # Step response of the error: residues of E(s)/s at every pole, with the s of the step cancelled
        reduced = np.polydiv(numerator, [1.0, 0.0])[0]
        derivative = np.polyder(denominator)
        residues = np.polyval(reduced, poles) / np.polyval(derivative, poles)
        return step * np.real(np.exp(np.outer(np.asarray(times, dtype=float), poles)) @ residues)


def settle(errors, limit, window=8):
    outside = np.nonzero(np.abs(errors) >= limit)[0]
    start = 0 if outside.size == 0 else int(outside[-1]) + 1
    return start if len(errors) - start >= window else -1


def lock_points(load_table, volts, freqs, corner):
    """Every lock point of a corner: the window's ends and middle at each target frequency.

    Kvco at the corner is the typical curve scaled by the slope of the corner's own varactor load
    against the typical slope at the same vtune, and by the cube of the target over 10 GHz.
    """
    points = []
    for target in TARGETS:
        for vtune in (LOCK_WINDOW[0], 0.45, 0.55, 0.65, LOCK_WINDOW[1]):
            kvco = kvco_at(volts, freqs, vtune) * (target / 10e9) ** 3
            if corner != "tt":
                kvco *= load_slope(load_table, corner, vtune) / load_slope(load_table, "tt", vtune)
            points.append((target, vtune, kvco, load_at(load_table, corner, vtune)))
    return points


def load_voltages(load_table, corner):
    return sorted(vtune for name, vtune in load_table if name == corner)


def low_frequency_cap(load_table, corner, vtune):
    return float(load_table[(corner, vtune)][1][0])


def load_slope(load_table, corner, vtune):
    grid = load_voltages(load_table, corner)
    caps = [low_frequency_cap(load_table, corner, value) for value in grid]
    slopes = -np.diff(caps) / np.diff(grid)
    middles = (np.array(grid[:-1]) + np.array(grid[1:])) / 2
    return float(np.interp(vtune, middles, slopes))


def load_at(load_table, corner, vtune):
    grid = load_voltages(load_table, corner)
    fits = np.array([fit_load(*load_table[(corner, value)]) for value in grid])
    return tuple(float(np.interp(vtune, grid, fits[:, column])) for column in range(3))


class ParamsError(Exception):
    pass


def read_params(path):
    if not os.path.isfile(path):
        raise ParamsError(f"{path} not found")
    try:
        with open(path) as handle:
            params = json.load(handle)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: {error}") from None
    try:
        for key in ("icp_up_a", "icp_dn_a", "trim_ratio"):
            params["pump"][key]
        for key in ("r1", "c1", "c2", "r3", "c3"):
            float(params["filter"][key])
        params["vco"]["vtune_v"], params["vco"]["freq_hz"], params["vtune_load"]
    except (KeyError, TypeError, ValueError) as error:
        raise ParamsError(f"{path}: missing or unreadable {error}") from None
    if len(params["pump"]["trim_ratio"]) != len(ICP_TRIMS):
        raise ParamsError(f"{path}: trim_ratio needs {len(ICP_TRIMS)} values")
    return params


def pchip_slopes(x, y):
    """Node slopes of the shape-preserving piecewise cubic (Fritsch and Carlson)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    step = np.diff(x)
    secant = np.diff(y) / step
    slopes = np.zeros_like(y)
    for index in range(1, len(x) - 1):
        left, right = secant[index - 1], secant[index]
        if left * right > 0:
            first, second = 2 * step[index] + step[index - 1], step[index] + 2 * step[index - 1]
            slopes[index] = (first + second) / (first / left + second / right)
    for end in (0, -1):
        near, far = (0, 1) if end == 0 else (-1, -2)
        value = ((2 * step[near] + step[far]) * secant[near] - step[near] * secant[far]) / (step[near] + step[far])
        if value * secant[near] <= 0:
            value = 0.0
        elif secant[near] * secant[far] <= 0 and abs(value) > abs(3 * secant[near]):
            value = 3 * secant[near]
        slopes[end] = value
    return slopes


def pchip(x, y, at, derivative=False):
    """Shape-preserving piecewise cubic through (x, y), or its slope, at one point inside x."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if not x[0] - 1e-12 <= at <= x[-1] + 1e-12:
        raise ValueError(f"{at} lies outside {x[0]} to {x[-1]}")
    slopes = pchip_slopes(x, y)
    index = int(np.clip(np.searchsorted(x, at) - 1, 0, len(x) - 2))
    width = x[index + 1] - x[index]
    u = (at - x[index]) / width
    y0, y1, m0, m1 = y[index], y[index + 1], slopes[index] * width, slopes[index + 1] * width
    if derivative:
        return float(((6 * u * u - 6 * u) * y0 + (3 * u * u - 4 * u + 1) * m0 + (-6 * u * u + 6 * u) * y1
                      + (3 * u * u - 2 * u) * m1) / width)
    return float((2 * u ** 3 - 3 * u ** 2 + 1) * y0 + (u ** 3 - 2 * u ** 2 + u) * m0 + (-2 * u ** 3 + 3 * u ** 2) * y1
                 + (u ** 3 - u ** 2) * m1)


class Tuning:
    """Each band's frequency against vtune, through its table row on a shape-preserving cubic of 1/f^2."""

    def __init__(self, volts, table):
        self.volts = np.asarray(volts, dtype=float)
        table = np.asarray(table, dtype=float)
        if table.ndim != 2 or table.shape[1] != self.volts.size or self.volts.size < 3:
            raise ParamsError("the frequency table must hold one row a band and a column a vtune level")
        if np.any(np.diff(self.volts) <= 0) or np.any(np.diff(table, axis=1) <= 0):
            raise ParamsError("the frequency table must rise with vtune")
        self.rows = [1 / row ** 2 for row in table]

    def bands(self):
        return len(self.rows)

    def frequency(self, band, vtune):
        return pchip(self.volts, self.rows[band], vtune) ** -0.5

    def gain(self, band, vtune):
        slope = pchip(self.volts, self.rows[band], vtune, derivative=True)
        return -0.5 * self.frequency(band, vtune) ** 3 * slope

    def reach(self, band, target):
        """vtune where the band gives the target, or None outside the table's range."""
        low, high = float(self.volts[0]), float(self.volts[-1])
        if not self.frequency(band, low) <= target <= self.frequency(band, high):
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def load_from_params(entries, vtune):
    """Varactor load at vtune, linear between the measured levels."""
    entries = sorted(entries, key=lambda entry: entry["vtune_v"])
    grid = [entry["vtune_v"] for entry in entries]
    if not grid[0] <= vtune <= grid[-1]:
        raise ParamsError(f"no vtune load measured around {vtune:.3f} V")
    return tuple(float(np.interp(vtune, grid, [entry[key] for entry in entries]))
                 for key in ("c_high_f", "c_series_f", "r_series_ohm"))


def choose_trim(tuning, band, target, slope_nominal):
    """The trim code that the sequencer picks from its mid and reach counts."""
    mid = tuning.frequency(band, PRESET_MID)
    end = LOCK_WINDOW[0] if mid > target else LOCK_WINDOW[1]
    count_mid = COUNT_TARGET * mid / target
    count_end = COUNT_TARGET * tuning.frequency(band, end) / target
    slope = abs(count_end - count_mid)
    if not slope > 0:
        raise ParamsError(f"band {band} does not tune between {PRESET_MID} and {end} V")
    return trim_code(slope, slope_nominal), slope


def trim_code(slope, slope_nominal):
    wanted = slope_nominal / slope
    return min(range(len(ICP_TRIMS)), key=lambda index: abs(ICP_TRIMS[index] - wanted))


def trim_codes(slope, slope_nominal, spread=SLOPE_SPREAD):
    """Every code the sequencer can pick for a slope read within spread counts either way.

    The mid count is a coarse count doubled, and both counts move by a count with the reference
    phase, so a slope near a threshold can give either neighbouring code.
    """
    return sorted({trim_code(max(slope + delta, 1e-9), slope_nominal) for delta in (-spread, 0.0, spread)})


class MeasuredBand:
    """One band's settled points across the lock window and its gain measured at three levels."""

    def __init__(self, entry):
        try:
            self.tuning = Tuning(entry["vtune_v"], [entry["freq_hz"]])
            self.gain_volts = np.asarray(entry["kvco_vtune_v"], dtype=float)
            self.gains = np.asarray(entry["kvco_hz_v"], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise ParamsError(f"band_gains entry unreadable: {error}") from None
        if self.tuning.volts[0] > LOCK_WINDOW[0] or self.tuning.volts[-1] < LOCK_WINDOW[1]:
            raise ParamsError("a measured band does not span the lock window")
        if self.gains.size != self.gain_volts.size or self.gains.size < 2 or np.any(self.gains <= 0):
            raise ParamsError("a measured band needs a positive gain at two levels or more")

    def frequency(self, band, vtune):
        return self.tuning.frequency(0, vtune)

    def reach(self, band, target):
        return self.tuning.reach(0, target)

    def gain(self, band, vtune):
        if not self.gain_volts[0] <= vtune <= self.gain_volts[-1]:
            raise ParamsError(f"no measured gain around {vtune:.3f} V")
        return float(np.interp(vtune, self.gain_volts, self.gains))


def band_curves(params):
    """Each band's curve for the lock points: its measured points where the fit gives them.

    A band that the table lets lock but whose gain was not measured fails, rather than take its gain
    from the table.
    """
    tuning = Tuning(params["vco"]["vtune_v"], params["vco"]["freq_hz"])
    entries = params["vco"].get("band_gains")
    if entries is None:
        return {band: tuning for band in range(tuning.bands())}, "table"
    curves = {int(entry["band"]): MeasuredBand(entry) for entry in entries}
    for target in TARGETS:
        for band in range(tuning.bands()):
            vtune = tuning.reach(band, target)
            if band not in curves and vtune is not None and LOCK_WINDOW[0] <= vtune <= LOCK_WINDOW[1]:
                raise ParamsError(f"band {band} can lock at {target / 1e9:.2f} GHz but its gain was not measured")
    return curves, "measured"


def lock_points_from_params(params, slope_nominal):
    """Every band that can lock at each target inside the window, with its loop figures."""
    curves, _ = band_curves(params)
    pump = params["pump"]
    icp_nominal = (pump["icp_up_a"] + pump["icp_dn_a"]) / 2
    values = {name: float(params["filter"][name]) for name in FILTER}
    points = []
    for target in TARGETS:
        found = 0
        for band, tuning in sorted(curves.items()):
            vtune = tuning.reach(band, target)
            if vtune is None or not LOCK_WINDOW[0] <= vtune <= LOCK_WINDOW[1]:
                continue
            found += 1
            _, slope = choose_trim(tuning, band, target, slope_nominal)
            kvco = tuning.gain(band, vtune)
            load = load_from_params(params["vtune_load"], vtune)
            for code in trim_codes(slope, slope_nominal):
                icp = icp_nominal * pump["trim_ratio"][code]
                loop = Loop(icp, kvco, load=load, **values)
                result = loop.figures()
                pole = 1 / (2 * np.pi * values["r3"] * (load[0] + load[1] + values["c3"] + WIRE_VTUNE)) / 1e6
                points.append(dict(result, target=target, band=band, vtune=vtune, kvco=kvco, slope=slope,
                                   code=code, icp=icp, pole_ratio=pole / result["crossover_mhz"]))
        if not found:
            raise ParamsError(f"no band reaches {target / 1e9:.2f} GHz inside {LOCK_WINDOW[0]} to {LOCK_WINDOW[1]} V")
    return points


def outside(bandwidth):
    """How far a bandwidth lies outside the limits, negative inside."""
    return max(BANDWIDTH_LIMITS[0] - bandwidth, bandwidth - BANDWIDTH_LIMITS[1])


def worst_bandwidth(values):
    return max(values, key=outside)


def print_points(corner, points):
    print(f"{'corner':>8} {'f_ghz':>6} {'band':>4} {'vtune':>6} {'kvco':>6} {'slope':>6} {'trim':>4} {'icp_ua':>7}"
          f" {'fc_mhz':>7} {'pm_deg':>6} {'bw_mhz':>7} {'peak_db':>7} {'p3/fc':>6}")
    for point in points:
        print(f"{corner:>8} {point['target'] / 1e9:6.2f} {point['band']:4d} {point['vtune']:6.3f}"
              f" {point['kvco'] / 1e9:6.3f} {point['slope']:6.1f} {point['code']:4d} {point['icp'] * 1e6:7.1f}"
              f" {point['crossover_mhz']:7.3f} {point['phase_margin_deg']:6.1f} {point['bandwidth_mhz']:7.3f}"
              f" {point['peaking_db']:7.2f} {point['pole_ratio']:6.1f}")


def search_slope(corners, grid):
    """Whole-count SLOPE_NOMINAL that centres the lock points' bandwidths on the limits' geometric middle.

    The widest miss decides; where points held at the end of the trim range tie it, the rms of all
    the misses does.
    """
    centre = math.sqrt(BANDWIDTH_LIMITS[0] * BANDWIDTH_LIMITS[1])
    best = None
    for slope in grid:
        spread = []
        for params in corners:
            spread += [abs(math.log(point["bandwidth_mhz"] / centre))
                       for point in lock_points_from_params(params, slope)]
        score = (round(max(spread), 9), math.sqrt(sum(value * value for value in spread) / len(spread)))
        if best is None or score < best[1]:
            best = (slope, score)
    return best[0], best[1][0]


def main_params(args):
    corners = [read_params(path) for path in args.params]
    if args.search_slope:
        grid = np.arange(10.0, 81.0, 1.0)
        slope, score = search_slope(corners, grid)
        print(f"slope search over {len(corners)} corners: SLOPE_NOMINAL {slope:.1f} counts per 0.2 V,"
              f" widest bandwidth {math.exp(score):.3f} times off {math.sqrt(40):.3f} MHz")
        print(f"slope_nominal = {slope:.1f}")
        args.slope_nominal = slope

    bandwidths, margins = [], []
    for params in corners:
        corner = params.get("corner", "?")
        points = lock_points_from_params(params, args.slope_nominal)
        _, source = band_curves(params)
        print(f"{corner}: {len(points)} lock points, SLOPE_NOMINAL {args.slope_nominal:.1f}, gain from the"
              f" {'measured points of each band' if source == 'measured' else 'frequency table'}")
        print_points(corner, points)
        bandwidths += [point["bandwidth_mhz"] for point in points]
        margins += [point["phase_margin_deg"] for point in points]
    print(f"bandwidth_min_mhz = {min(bandwidths):.3f}")
    print(f"bandwidth_max_mhz = {max(bandwidths):.3f}")
    print(f"bandwidth_mhz = {worst_bandwidth(bandwidths):.3f}")
    print(f"phase_margin_deg = {min(margins):.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", nargs="+", help="params.json of one corner or more; replaces the tables")
    parser.add_argument("--slope-nominal", type=float, default=SLOPE_NOMINAL,
                        help="sequencer slope for the nominal trim, counts per 0.2 V")
    parser.add_argument("--search-slope", action="store_true", help="pick SLOPE_NOMINAL over the given corners")
    parser.add_argument("--icp", type=float, default=ICP, help="nominal pump current in A")
    parser.add_argument("--load", default=os.path.join(HERE, "vtune_load.csv"))
    parser.add_argument("--kvco", default=os.path.join(HERE, "kvco_tt.csv"))
    parser.add_argument("--start", type=float, default=120e-12, help="phase step in s")
    parser.add_argument("--limit", type=float, default=15e-12, help="settled error in s")
    for name, value in FILTER.items():
        parser.add_argument(f"--{name}", type=float, default=value)
    args = parser.parse_args(argv)
    if args.params:
        try:
            return main_params(args)
        except ParamsError as error:
            print(f"loop_linear: error: {error}", file=sys.stderr)
            return 1
    if args.search_slope:
        parser.error("--search-slope needs --params")
    return main_tables(args)


def main_tables(args):
    values = {name: getattr(args, name) for name in FILTER}
    load_table = read_load(args.load)
    volts, freqs = read_kvco(args.kvco)
    print("filter " + " ".join(f"{name}={value:.4g}" for name, value in values.items())
          + f" icp={args.icp:.4g}")

    # Report the load the filter drives
    largest = max(low_frequency_cap(load_table, *key) for key in load_table)
    print(f"largest varactor load {largest * 1e12:.3f} pF, C2 over it {args.c2 / largest:.2f}")

    # Sweep every corner and lock point at trim 01
    times = np.arange(200) / FREF
    worst = {"pm": 180.0, "bw_low": 1e9, "bw_high": 0.0, "cycles": 0, "pole_ratio": 1e9}
    print(f"{'corner':>8} {'f_ghz':>6} {'vtune':>6} {'kvco':>6} {'fc_mhz':>7} {'pm_deg':>7} {'bw_mhz':>7}"
          f" {'peak_db':>7} {'p3/fc':>6} {'cycles':>6}")
    for corner in CORNERS:
        for target, vtune, kvco, load in lock_points(load_table, volts, freqs, corner):
            loop = Loop(args.icp, kvco, load=load, **values)
            result = loop.figures()
            errors = loop.step_error(times, args.start * 1e12)
            cycles = settle(errors, args.limit * 1e12)
            pole = 1 / (2 * np.pi * args.r3 * (load[0] + load[1] + args.c3 + WIRE_VTUNE)) / 1e6
            ratio = pole / result["crossover_mhz"]
            print(f"{corner:>8} {target / 1e9:6.2f} {vtune:6.2f} {kvco / 1e9:6.3f} {result['crossover_mhz']:7.3f}"
                  f" {result['phase_margin_deg']:7.1f} {result['bandwidth_mhz']:7.3f} {result['peaking_db']:7.2f}"
                  f" {ratio:6.1f} {cycles:6d}")
            if vtune == LOW_END:
                worst["pm"] = min(worst["pm"], result["phase_margin_deg"])
                worst["pole_ratio"] = min(worst["pole_ratio"], ratio)
            worst["bw_low"] = min(worst["bw_low"], result["bandwidth_mhz"])
            worst["bw_high"] = max(worst["bw_high"], result["bandwidth_mhz"])
            worst["cycles"] = max(worst["cycles"], cycles if cycles >= 0 else 10 ** 6)

    # Check the trims at typical and mid-window
    for trim in ICP_TRIMS:
        kvco = kvco_at(volts, freqs, 0.55)
        loop = Loop(args.icp * trim, kvco, load=load_at(load_table, "tt", 0.55), **values)
        result = loop.figures()
        print(f"trim {trim:4.2f}: fc {result['crossover_mhz']:.3f} MHz, pm {result['phase_margin_deg']:.1f} deg,"
              f" bw {result['bandwidth_mhz']:.3f} MHz")

    print(f"phase_margin_low_end_deg = {worst['pm']:.2f}")
    print(f"r3_pole_over_crossover = {worst['pole_ratio']:.2f}")
    print(f"bandwidth_min_mhz = {worst['bw_low']:.3f}")
    print(f"bandwidth_max_mhz = {worst['bw_high']:.3f}")
    print(f"settle_cycles_max = {worst['cycles']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
