"""Pump bias settling from the supply ramp"""

import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

FINAL_TIME = 69e-9
TOLERANCE = 0.01
DRIFT_WINDOW = 5e-9


WaveError = measure.MeasureError


def read_wave(path):
    data = measure.read_table(path, 4, 10)
    if numpy.any(data[:, 0] != data[:, 2]):
        raise WaveError(f"{path} has a broken time axis")
    return data[:, 0], data[:, 1], data[:, 3]


def settle_time(time, value, final_time=FINAL_TIME, tolerance=TOLERANCE):
    """Last time before final_time that value leaves a band of tolerance around its value there."""
    if final_time > time[-1] or final_time - DRIFT_WINDOW < time[0]:
        raise WaveError("the run does not cover the settling window")
    final = numpy.interp(final_time, time, value)
    if abs(final) < 1e-3:
        raise WaveError(f"the final value {final:.4g} is too small to settle relative to")
    earlier = numpy.interp(final_time - DRIFT_WINDOW, time, value)
    if abs(earlier - final) > tolerance / 2 * abs(final):
        raise WaveError(f"still moving at {final_time * 1e9:.1f} ns ({earlier:.4g} to {final:.4g})")
    keep = time <= final_time
    error = numpy.abs(value[keep] - final) / abs(final) - tolerance
    outside = numpy.nonzero(error > 0)[0]
    if len(outside) == 0:
        return time[0]
    last = outside[-1]
    if last + 1 >= len(error):
        raise WaveError("outside the band at the final time")
    fraction = error[last] / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def rise_time(time, value, level):
    """First time value rises through level."""
    above = value > level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    if len(index) == 0:
        raise WaveError(f"never rises through {level:.3g} V")
    first = index[0]
    fraction = (level - value[first]) / (value[first + 1] - value[first])
    return time[first] + fraction * (time[first + 1] - time[first])


def analyse(time, vbn, ready, vdd):
    vbn_time = settle_time(time, vbn)
    ready_time = rise_time(time, ready, vdd / 2)
    return vbn_time, ready_time, max(vbn_time, ready_time)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, vbn, ready = read_wave(os.path.join(folder, "replica.txt"))
        vbn_time, ready_time, settle = analyse(time, vbn, ready, vdd)
    except (KeyError, ValueError) as error:
        print(f"pump_post: no usable supply voltage ({error})")
        return 1
    except WaveError as error:
        print(f"pump_post: {error}")
        return 1
    print(f"pump_post: vbn within 1 % at {vbn_time * 1e9:.2f} ns, ready at {ready_time * 1e9:.2f} ns")
    print(f"replica_settle_ns = {settle * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
