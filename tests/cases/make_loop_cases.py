#!/usr/bin/env python3
"""Loop test cases with known phase errors"""

import os

import numpy as np

PERIOD = 3.2e-9
RAMP = 0.1e-9
START = 1.0e-9
VDD = 1.2
HERE = os.path.dirname(os.path.abspath(__file__))

# Errors of fb against ref in ps, one a reference cycle
CASES = {
    "loop_worst_negative.dat": [120, -60, 30, -15, -9, 4, 1, 6, -2, 3, -1, 2],
    "loop_worst_positive.dat": [-120, 60, -30, 15, 2, -1, 3, -6, 1, 9, -4, 1],
}


def clock(edges, t):
    v = np.zeros_like(t)
    for edge in edges:
        v += VDD * np.clip((t - edge) / RAMP, 0, 1)
        v -= VDD * np.clip((t - edge - PERIOD / 2) / RAMP, 0, 1)
    return v


def write(path, errors_ps):
    ref = START + PERIOD * np.arange(len(errors_ps))
    fb = ref + np.array(errors_ps) * 1e-12
    stop = START + PERIOD * len(errors_ps)

    # Sample at every ramp corner, as ngspice does at source breakpoints
    points = {0.0, stop}
    for edge in np.concatenate([ref, fb]):
        for offset in (0.0, RAMP, PERIOD / 2, PERIOD / 2 + RAMP):
            points.add(round(edge + offset, 15))
    t = np.array(sorted(point for point in points if point <= stop))

    # Write in wrdata's layout, a time column beside each vector
    vectors = [
        ("v(ref_pfd)", clock(ref, t)),
        ("v(fb)", clock(fb, t)),
        ("v(vtune)", 0.55 + 0.01 * t / stop),
        ("v(vcc)", np.full_like(t, 2.5)),
        ("i(vvcc)", np.full_like(t, -0.030)),
        ("v(vdd)", np.full_like(t, 1.2)),
        ("i(vvdd)", np.full_like(t, -0.005)),
    ]
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{'time':<20}{name:<20}" for name, _ in vectors) + "\n")
        for row in range(len(t)):
            handle.write(" " + " ".join(f"{t[row]:.12e}  {values[row]:.12e}" for _, values in vectors) + " \n")


if __name__ == "__main__":
    for name, errors in CASES.items():
        print(f"writing {name}")
        write(os.path.join(HERE, name), errors)
