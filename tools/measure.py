"""Loop and tuning measurements"""

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")

    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # Skip the header that wr_vecnames writes
    header = None
    first = lines[0]
    try:
        [float(word) for word in first]
    except ValueError:
        header = first
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path}: header but no data rows")

    # Check the column layout
    columns = 2 * len(names)
    if header is not None:
        if len(header) != columns:
            raise MeasureError(f"{path}: header has {len(header)} columns, expected {columns}")
        found = header[1::2]
        wanted = [name.lower() for name in names]
        if [word.lower() for word in found] != wanted:
            raise MeasureError(f"{path}: vectors {found}, expected {list(names)}")
    for row_number, row in enumerate(lines, start=1):
        if len(row) != columns:
            raise MeasureError(f"{path}: data row {row_number} has {len(row)} columns, expected {columns}")

    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: non-numeric data ({error})") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data contains nan or inf")

    result = {}
    for index, name in enumerate(names):
        t = table[:, 2 * index]
        if np.any(np.diff(t) < 0):
            raise MeasureError(f"{path}: time of {name} goes backwards")
        result[name] = (t, table[:, 2 * index + 1])
    return result


def read_table(path, width, min_rows):
    """Rows of numbers, width to a row, after the one header line that wr_vecnames writes."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file at {path}")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]

    # Skip the vector names
    if lines and lines[0][1][0][0] not in "+-.0123456789":
        lines = lines[1:]
    rows = []
    for number, fields in lines:
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"line {number} of {path} is not numeric") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path} holds {len(rows)} samples, too few to measure")
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path} must hold {width} columns on every line")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} has a time axis that stalls or runs backwards")
    return data


def signed_crossings(t, v, level):
    """Interpolated times where v crosses level, with +1 for a rising and -1 for a falling crossing."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def crossings(t, v, level, edge="rise"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value arrays differ in shape")
    if edge == "rise":
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # Interpolate linearly between the two samples
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, start, stop, min_cycles=10):
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < min_cycles + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} cycles between {start} and {stop}, need {min_cycles}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) < 2 or len(fb_edges) < 2:
        raise MeasureError(f"too few edges: {len(ref_edges)} ref, {len(fb_edges)} fb")

    # Pair each ref edge with its nearest fb edge
    # A pair is kept only when it is mutual and within half a reference
    # period, so a missing or extra fb edge drops a cycle instead of shifting
    # every later pair by one.
    period = np.median(np.diff(ref_edges))
    position = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1)
    before = fb_edges[position - 1]
    after = fb_edges[position]
    nearest = np.where(ref_edges - before <= after - ref_edges, before, after)
    back = np.clip(np.searchsorted(ref_edges, nearest), 1, len(ref_edges) - 1)
    ref_before = ref_edges[back - 1]
    ref_after = ref_edges[back]
    ref_nearest = np.where(nearest - ref_before <= ref_after - nearest, ref_before, ref_after)
    keep = (np.abs(nearest - ref_edges) < period / 2) & (ref_nearest == ref_edges)

    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"only {np.count_nonzero(keep)} ref/fb pairs found")
    return ref_edges[keep], nearest[keep] - ref_edges[keep]


def worst_abs(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values contain nan or inf")
    index = int(np.argmax(np.abs(values)))
    return abs(values[index]), values[index]


def settle_cycles(errors, limit, window=8):
    errors = np.abs(np.asarray(errors, dtype=float))
    if errors.size < window:
        raise MeasureError(f"{errors.size} cycles, need at least {window}")

    # Start after the last cycle that breaks the limit
    outside = np.nonzero(errors > limit)[0]
    start = 0 if outside.size == 0 else int(outside[-1]) + 1
    if errors.size - start < window:
        return -1
    return start


def average_power(t, i, v, t0, t1):
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t0 < t1:
        raise MeasureError(f"empty window {t0} to {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0} to {t1} outside the data {t[0]} to {t[-1]}")

    # Integrate on the samples plus both window ends
    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    power = -np.interp(grid, t, v) * np.interp(grid, t, i)
    return float(np.trapezoid(power, grid) / (t1 - t0))


def band_table(points):
    bands = {}
    for band, vtune, freq_ghz in points:
        values = (float(vtune), float(freq_ghz))
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"band {band}: non-finite point {values}")
        bands.setdefault(int(band), []).append(values)
    if len(bands) < 2:
        raise MeasureError(f"{len(bands)} bands, need at least 2")

    table = []
    for band, entries in bands.items():
        entries.sort()
        vtunes = [entry[0] for entry in entries]
        if len(entries) < 2 or len(set(vtunes)) != len(vtunes):
            raise MeasureError(f"band {band}: need at least 2 distinct vtune points, got {vtunes}")
        (vlow, flow), (vhigh, fhigh) = entries[0], entries[-1]
        freqs = [entry[1] for entry in entries]
        table.append({
            "band": band,
            "flow": min(freqs),
            "fhigh": max(freqs),
            "fmid": float(np.median(freqs)),
            "kvco_mhz_v": 1e3 * (fhigh - flow) / (vhigh - vlow),
        })
    table.sort(key=lambda row: row["fmid"])
    return table


def overlap(table):
    if len(table) < 2:
        raise MeasureError("need at least 2 bands for overlap")
    fmin = table[0]["flow"]
    fmax = table[-1]["fhigh"]

    # Share of the band step covered by both neighbours
    shares = []
    for lower, upper in zip(table[:-1], table[1:]):
        step = upper["fmid"] - lower["fmid"]
        if step <= 0:
            raise MeasureError(f"bands {lower['band']} and {upper['band']} have the same mid frequency")
        shares.append(100 * (lower["fhigh"] - upper["flow"]) / step)
    return fmin, fmax, min(shares)


def print_figures(figures):
    """Print each figure as a name = number line, whole numbers without decimals."""
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
