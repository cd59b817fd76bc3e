#!/usr/bin/env python3
"""Loop bench figures"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

VECTORS = ["v(ref_pfd)", "v(fb)", "v(vtune)", "v(vcc)", "i(vvcc)", "v(vdd)", "i(vvdd)"]
PROBES = ["tank", "v(xtop.vcp)", "v(xtop.up)", "v(xtop.dn)"]
WINDOW = 8
COUNT_CYCLES = 10
DIVIDE = 32
LOCK_LIMIT_PS = 20.0
SIGN_CYCLES = 4


def fb_period(ref_edges, fb_edges):
    """Period of the free-running divider from its last two edges before the reference starts.

    The fb edge paired with the first reference edge may lead it, so only edges half a period or more
    ahead of the first reference edge count.
    """
    if len(ref_edges) < 2:
        raise measure.MeasureError(f"{len(ref_edges)} reference edges")
    nominal = float(np.median(np.diff(ref_edges)))
    before = fb_edges[fb_edges < ref_edges[0] - nominal / 2]
    if len(before) < 2:
        raise measure.MeasureError(f"{len(before)} fb edges before the reference starts, need 2")
    return float(before[-1] - before[-2])


def divide_count(fb_edges, tank_edges, cycles=COUNT_CYCLES):
    """Oscillator cycles in each of the last fb periods: 32 when all are 32, else the worst count."""
    # Drop an fb edge that falls after the last tank edge. The ss_hot run ended 4 ps after its last
    # fb edge, before the tank crossed again, so that period cannot be counted.
    if len(tank_edges):
        fb_edges = fb_edges[fb_edges < tank_edges[-1]]
    if len(fb_edges) < cycles + 1:
        raise measure.MeasureError(f"{len(fb_edges)} fb edges, need {cycles + 1} to count")
    edges = fb_edges[-cycles - 1:]
    if len(tank_edges) == 0 or tank_edges[0] > edges[0] or tank_edges[-1] < edges[-1]:
        raise measure.MeasureError("the oscillator record does not cover the counted fb periods")
    counts = np.diff(np.searchsorted(tank_edges, edges))
    worst = int(np.argmax(np.abs(counts - DIVIDE)))
    return int(counts[worst]), [int(count) for count in counts]


def correction_sign(times, errors, t_tune, v_tune, cycles=SIGN_CYCLES):
    """1 when vtune first moves so as to pull fb toward the reference and the error then shrinks.

    A positive error is fb behind the reference, which the pump corrects by raising vtune, since
    the oscillator's gain is positive.
    """
    if len(errors) < cycles + 1:
        raise measure.MeasureError(f"{len(errors)} pairs, need {cycles + 1} for the correction sign")
    move = np.interp(times[cycles], t_tune, v_tune) - np.interp(times[0], t_tune, v_tune)
    right_way = move != 0 and np.sign(move) == np.sign(errors[0])
    shrinks = abs(errors[cycles]) < abs(errors[0])
    return int(right_way and shrinks), float(move)


def figures(run_dir, cycles, stop):
    path = os.path.join(run_dir, "loop.dat")
    print(f"loop_post: reading {path}", flush=True)
    data = measure.read_wrdata(path, VECTORS)
    probes = measure.read_wrdata(os.path.join(run_dir, "probe.dat"), PROBES)

    # Check the run reached its end
    end = data["v(fb)"][0][-1]
    if abs(end - stop) > 1e-3 * stop:
        raise measure.MeasureError(f"the run ends at {end * 1e9:.3f} ns, expected {stop * 1e9:.3f} ns")

    # Pair the rising edges at half supply
    t_ref, v_ref = data["v(ref_pfd)"]
    t_fb, v_fb = data["v(fb)"]
    level = float(np.median(data["v(vdd)"][1]))
    if not 0.5 < level < 2.0:
        raise measure.MeasureError(f"v(vdd) is {level} V, not a 1.2 V supply")
    ref_edges = measure.crossings(t_ref, v_ref, level / 2, "rise")
    fb_edges = measure.crossings(t_fb, v_fb, level / 2, "rise")
    print(f"loop_post: {len(ref_edges)} ref and {len(fb_edges)} fb edges", flush=True)
    period = fb_period(ref_edges, fb_edges)
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    if len(errors) < cycles:
        raise measure.MeasureError(f"{len(errors)} ref/fb pairs, expected {cycles}")
    errors_ps = errors * 1e12

    # Take the last reference cycles
    last = errors_ps[-WINDOW:]
    worst, signed = measure.worst_abs(last)
    t_tune, v_tune = data["v(vtune)"]
    sign, move = correction_sign(times, errors_ps, t_tune, v_tune)
    t_tank, v_tank = probes["tank"]
    count, counts = divide_count(fb_edges, measure.crossings(t_tank, v_tank, 0.0, "rise"))
    print(f"loop_post: oscillator cycles per fb period {counts}", flush=True)
    print(f"loop_post: vtune moved {move * 1e3:.2f} mV over the first {SIGN_CYCLES} cycles", flush=True)

    result = {
        "start_error_ps": abs(errors_ps[0]),
        "phase_error_ps": worst,
        "phase_error_signed_ps": signed,
        "static_offset_ps": float(np.mean(last)),
        "fb_period_ns": period * 1e9,
        "divide_count": count,
        "correction_sign": sign,
        "lock_cycles": measure.settle_cycles(errors_ps, LOCK_LIMIT_PS, WINDOW),
        "vtune_final_v": float(v_tune[-1]),
    }

    # Power only from a locked run
    if worst <= LOCK_LIMIT_PS:
        t0 = times[-WINDOW - 1]
        t1 = times[-1]
        power = 0.0
        for supply in ("vcc", "vdd"):
            t, v = data[f"v({supply})"]
            power += measure.average_power(t, data[f"i(v{supply})"][1], v, t0, t1)
        result["power_mw"] = power * 1e3
    else:
        print(f"loop_post: not locked ({worst:.1f} ps over the last {WINDOW} cycles), so no power is printed",
              flush=True)
    return result, times, errors_ps


def write_csv(path, times, errors_ps):
    with open(path, "w") as handle:
        handle.write("cycle,time_ns,error_ps\n")
        for cycle, (time, error) in enumerate(zip(times, errors_ps)):
            handle.write(f"{cycle},{time * 1e9:.6f},{error:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR") or os.getcwd())
    parser.add_argument("--cycles", type=int, required=True, help="reference cycles the run must hold")
    parser.add_argument("--stop", type=float, required=True, help="end time of the run in s")
    parser.add_argument("--short", action="store_true",
                        help="a run started in lock, too short to settle: print only its step, the count and the sign")
    args = parser.parse_args(argv)
    try:
        result, times, errors_ps = figures(args.run_dir, args.cycles, args.stop)
    except measure.MeasureError as error:
        print(f"loop_post: error: {error}", file=sys.stderr)
        return 1

    write_csv(os.path.join(args.run_dir, "phase_errors.csv"), times, errors_ps)
    if args.short:
        # The step of a run started in lock is not lock_start's figure, so it goes under a name of its own
        print("loop_post: run started in lock, so only its step, the count and the correction sign are printed",
              flush=True)
        result = {"step_start_ps": result["start_error_ps"],
                  "divide_count": result["divide_count"], "correction_sign": result["correction_sign"]}
    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
