#!/usr/bin/env python3
"""QVCO tuning figures"""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

BANDS = range(8)
VTUNES = (0.3, 0.55, 0.8)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"^\s*qvco_point\s+band=(\S+)\s+vtune=(\S+)\s+freq_ghz=(\S+)\s*$")


def read_points(path):
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: file not found")

    # Collect the echoed points
    points = {}
    with open(path, errors="replace") as handle:
        for line_number, line in enumerate(handle, start=1):
            if "qvco_point" not in line:
                continue
            match = POINT.match(line)
            if not match or not all(re.fullmatch(NUMBER, word) for word in match.groups()):
                raise measure.MeasureError(f"{path}:{line_number}: garbled point: {line.strip()}")
            band, vtune, freq = match.groups()
            if not re.fullmatch(r"\d+", band):
                raise measure.MeasureError(f"{path}:{line_number}: band is not an integer: {band}")
            key = (int(band), round(float(vtune), 3))
            if key in points:
                raise measure.MeasureError(f"{path}:{line_number}: duplicate point band {key[0]} vtune {key[1]}")
            points[key] = float(freq)

    # Check the grid is complete
    expected = {(band, vtune) for band in BANDS for vtune in VTUNES}
    missing = sorted(expected - set(points))
    extra = sorted(set(points) - expected)
    if missing:
        raise measure.MeasureError(f"{path}: missing points {missing}")
    if extra:
        raise measure.MeasureError(f"{path}: unexpected points {extra}")
    for key, freq in points.items():
        if not 1 < freq < 100:
            raise measure.MeasureError(f"band {key[0]} vtune {key[1]}: {freq} GHz is not a QVCO frequency")
    return points


def main():
    run_dir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    path = os.path.join(run_dir, "run.log")
    print(f"qvco_post: reading {path}", file=sys.stderr)
    try:
        points = read_points(path)
        table = measure.band_table((band, vtune, freq) for (band, vtune), freq in points.items())
        fmin, fmax, overlap = measure.overlap(table)
    except measure.MeasureError as error:
        print(f"qvco_post: error: {error}", file=sys.stderr)
        return 1

    # Write the tuning curves
    with open(os.path.join(run_dir, "tuning.csv"), "w") as handle:
        handle.write("band,vtune_v,freq_ghz\n")
        for (band, vtune), freq in sorted(points.items()):
            handle.write(f"{band},{vtune:.3f},{freq:.6f}\n")

    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    for row in sorted(table, key=lambda row: row["band"]):
        print(f"kvco_b{row['band']}_mhz_v = {row['kvco_mhz_v']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
