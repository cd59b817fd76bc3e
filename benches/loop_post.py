#!/usr/bin/env python3
"""Loop bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

VECTORS = ["v(ref_pfd)", "v(fb)", "v(vtune)", "v(vcc)", "i(vvcc)", "v(vdd)", "i(vvdd)"]
WINDOW = 8
LOCK_LIMIT_PS = 20.0


def figures(run_dir):
    path = os.path.join(run_dir, "loop.dat")
    print(f"loop_post: reading {path}", file=sys.stderr)
    data = measure.read_wrdata(path, VECTORS)

    # Pair the rising edges at half supply
    t_ref, v_ref = data["v(ref_pfd)"]
    t_fb, v_fb = data["v(fb)"]
    level = float(np.mean(data["v(vdd)"][1]))
    if not 0.5 < level < 2.0:
        raise measure.MeasureError(f"mean v(vdd) is {level} V, not a 1.2 V supply")
    ref_edges = measure.crossings(t_ref, v_ref, level / 2, "rise")
    fb_edges = measure.crossings(t_fb, v_fb, level / 2, "rise")
    print(f"loop_post: {len(ref_edges)} ref and {len(fb_edges)} fb edges", file=sys.stderr)
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    if len(errors) < WINDOW + 1:
        raise measure.MeasureError(f"{len(errors)} ref/fb pairs, need at least {WINDOW + 1}")
    errors_ps = errors * 1e12

    # Take the last reference cycles
    last = errors_ps[-WINDOW:]
    t0 = times[-WINDOW - 1]
    t1 = times[-1]
    power = 0.0
    for supply in ("vcc", "vdd"):
        t, v = data[f"v({supply})"]
        power += measure.average_power(t, data[f"i(v{supply})"][1], v, t0, t1)

    t_tune, v_tune = data["v(vtune)"]
    result = {
        "start_error_ps": abs(errors_ps[0]),
        "phase_error_ps": measure.worst_abs(last)[0],
        "static_offset_ps": float(np.mean(last)),
        "power_mw": power * 1e3,
        "lock_cycles": measure.settle_cycles(errors_ps, LOCK_LIMIT_PS, WINDOW),
        "vtune_final_v": float(v_tune[-1]),
    }
    return result, times, errors_ps


def write_csv(path, times, errors_ps):
    with open(path, "w") as handle:
        handle.write("cycle,time_ns,error_ps\n")
        for cycle, (time, error) in enumerate(zip(times, errors_ps)):
            handle.write(f"{cycle},{time * 1e9:.6f},{error:.4f}\n")


def main():
    run_dir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        result, times, errors_ps = figures(run_dir)
    except measure.MeasureError as error:
        print(f"loop_post: error: {error}", file=sys.stderr)
        return 1

    write_csv(os.path.join(run_dir, "phase_errors.csv"), times, errors_ps)
    for name, value in result.items():
        if name == "lock_cycles":
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
