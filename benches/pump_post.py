"""Pump bias settling, charge gain and static offset"""

import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

FINAL_TIME = 69e-9
TOLERANCE = 0.01
DRIFT_WINDOW = 5e-9

SWEEP_HOLDS = (("037", 0.37), ("055", 0.55), ("075", 0.75))
SWEEP_VECTORS = ("i(vam_s{})", "v(ref_s{})", "v(fb_s{})", "v(vcp_s{})")
SWEEP_START = 50e-9
CYCLE_BEFORE = 0.8e-9
CYCLE_AFTER = 2.4e-9
SHORT_PS = 50.0
LONG_PS = 150.0

OFFSET_HOLDS = (0.35, 0.55, 0.75)
OFFSET_BOUND_PS = 12.0
OFFSET_STEPS = 6
SETTLED_FC = 0.05
SETTLED_SHARE = 0.05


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


def read_held(path):
    """Held up and down currents in uA against their vcp."""
    data = measure.read_table(path, 3, 3)
    if numpy.any(data[:, 1:] <= 0):
        raise WaveError(f"{path} holds a pump current that is not positive")
    return data


def held_icp(held, vcp):
    """Mean of the held up and down currents at vcp, in A."""
    if not held[0, 0] <= vcp <= held[-1, 0]:
        raise WaveError(f"vcp {vcp} V is outside the held points")
    return numpy.interp(vcp, held[:, 0], (held[:, 1] + held[:, 2]) / 2) * 1e-6


def read_sweep(path):
    """Time and, for each held vcp, its pump current, reference, feedback and vcp."""
    width = 2 * len(SWEEP_VECTORS) * len(SWEEP_HOLDS)
    data = measure.read_table(path, width, 100)
    if numpy.any(data[:, 0::2] != data[:, :1]):
        raise WaveError(f"{path} has a broken time axis")
    chains = {}
    for index, (name, _) in enumerate(SWEEP_HOLDS):
        first = 2 * len(SWEEP_VECTORS) * index
        chains[name] = tuple(data[:, first + 2 * column + 1] for column in range(len(SWEEP_VECTORS)))
    return data[:, 0], chains


def cycle_charges(time, current, ref, fb, vdd, start=SWEEP_START):
    """Phase (fb after ref, ps) and net pump charge (fC) of each reference cycle from start on."""
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges + CYCLE_AFTER <= time[-1])]
    if len(ref_edges) < 2:
        raise WaveError(f"{len(ref_edges)} whole reference cycles after {start * 1e9:.1f} ns")
    period = numpy.median(numpy.diff(ref_edges))
    total = numpy.concatenate(([0.0], numpy.cumsum((current[1:] + current[:-1]) / 2 * numpy.diff(time))))
    phases = []
    charges = []
    for edge in ref_edges:
        nearest = fb_edges[numpy.argmin(numpy.abs(fb_edges - edge))] if len(fb_edges) else numpy.inf
        if abs(nearest - edge) > period / 4:
            raise WaveError(f"no feedback edge near the reference edge at {edge * 1e9:.2f} ns")
        window = numpy.interp([edge - CYCLE_BEFORE, edge + CYCLE_AFTER], time, total)
        phases.append((nearest - edge) * 1e12)
        charges.append((window[1] - window[0]) * 1e15)
    return numpy.array(phases), numpy.array(charges)


def charge_gain(phases, charges, icp):
    """Short-pulse gain and zero crossing, and the gain between the outermost cycles.

    A gain is charge per ps of phase over Icp times 1 ps, so an ideal pump reads 1. The short gain
    and the offset come from a straight line through the cycles within SHORT_PS of zero, the long
    gain from the outermost cycle of each sign within LONG_PS.
    """
    short = numpy.abs(phases) <= SHORT_PS
    if numpy.count_nonzero(short & (phases > 0)) < 2 or numpy.count_nonzero(short & (phases < 0)) < 2:
        raise WaveError(f"too few cycles within {SHORT_PS:.0f} ps of zero on each side")
    slope, intercept = numpy.polyfit(phases[short], charges[short], 1)
    unit = icp * 1e-12 * 1e15
    if slope <= 0:
        raise WaveError("the pump charge falls as the feedback lags, so it corrects the wrong way")
    inside = numpy.abs(phases) <= LONG_PS
    late = numpy.nonzero(inside & (phases > SHORT_PS))[0]
    early = numpy.nonzero(inside & (phases < -SHORT_PS))[0]
    if len(late) == 0 or len(early) == 0:
        raise WaveError(f"no cycle between {SHORT_PS:.0f} and {LONG_PS:.0f} ps on each side")
    high = late[numpy.argmax(phases[late])]
    low = early[numpy.argmin(phases[early])]
    long_gain = (charges[high] - charges[low]) / (phases[high] - phases[low]) / unit
    return slope / unit, -intercept / slope, long_gain


def sweep_figures(time, chains, held, vdd):
    """Gains and offset at each held vcp, with the cycles read."""
    figures = {}
    for name, vcp in SWEEP_HOLDS:
        current, ref, fb, node = chains[name]
        phases, charges = cycle_charges(time, current, ref, fb, vdd)
        icp = held_icp(held, vcp)
        for phase, charge in zip(phases, charges):
            print(f"pump_post: vcp {vcp:.2f} V, phase {phase:+7.1f} ps, charge {charge:+8.2f} fC")
        short_gain, offset, long_gain = charge_gain(phases, charges, icp)
        swept = node[time >= SWEEP_START]
        print(f"pump_post: vcp {vcp:.2f} V, Icp {icp * 1e6:.1f} uA, vcp {swept.min():.3f} to {swept.max():.3f} V")
        figures[f"gain_short_{name}"] = short_gain
        figures[f"gain_long_{name}"] = long_gain
        figures[f"offset_{name}_ps"] = offset
    figures["gain_short_min"] = min(figures[f"gain_short_{name}"] for name, _ in SWEEP_HOLDS)
    return figures


def read_bisection(path):
    """Bisection steps of the offset deck: step, vcp, phase (ps) and the charge of two cycles (fC)."""
    if not os.path.isfile(path):
        raise WaveError(f"no bisection file at {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            try:
                row = [float(field) for field in line.split()]
            except ValueError:
                raise WaveError(f"line {number} of {path} is not numeric") from None
            if len(row) != 5 or not numpy.all(numpy.isfinite(row)):
                raise WaveError(f"line {number} of {path} must hold 5 finite numbers")
            rows.append(row)
    steps = {}
    for step, vcp, phase, first, second in rows:
        match = [hold for hold in OFFSET_HOLDS if abs(vcp - hold) < 1e-6]
        if not match or step != int(step) or step < 0:
            raise WaveError(f"{path} holds a step {step:g} at vcp {vcp:g} V that no chain ran")
        steps.setdefault(match[0], []).append((int(step), phase, first, second))
    if sorted(steps) != sorted(OFFSET_HOLDS):
        raise WaveError(f"{path} has steps at vcp {sorted(steps)} V only")
    return steps


def static_offset(steps, bound=OFFSET_BOUND_PS, count=OFFSET_STEPS):
    """Phase of zero net charge from one chain's bisection steps, in ps (fb after ref).

    Each step's two cycles must agree, so that no step was read on a settling pump. The bracket is the
    highest phase that sank net charge and the lowest that sourced it. It must be as narrow as the
    steps allow and lie inside the bound, and the offset is interpolated across it.
    """
    if len(steps) < count:
        raise WaveError(f"{len(steps)} bisection steps, expected {count}")
    if sorted(step for step, *_ in steps) != list(range(len(steps))):
        raise WaveError("bisection steps missing or repeated")
    phases = []
    charges = []
    for step, phase, first, second in steps:
        charge = (first + second) / 2
        if abs(first - second) > SETTLED_FC + SETTLED_SHARE * abs(charge):
            raise WaveError(f"step {step} at {phase:+.3f} ps read {first:+.3f} and {second:+.3f} fC, not settled")
        if abs(phase) > bound:
            raise WaveError(f"step {step} at {phase:+.3f} ps lies outside the bound of {bound} ps")
        phases.append(phase)
        charges.append(charge)
    phases = numpy.array(phases)
    charges = numpy.array(charges)
    sinking = charges <= 0
    if sinking.all() or not sinking.any():
        side = "sank" if sinking.all() else "sourced"
        raise WaveError(f"the pump {side} net charge at every phase, so the offset lies beyond {bound} ps")
    low = numpy.argmax(numpy.where(sinking, phases, -numpy.inf))
    high = numpy.argmin(numpy.where(sinking, numpy.inf, phases))
    if phases[low] >= phases[high]:
        raise WaveError(f"sank at {phases[low]:+.3f} ps above a phase that sourced ({phases[high]:+.3f} ps)")
    width = 2 * bound / 2 ** count
    if phases[high] - phases[low] > width * 1.001:
        raise WaveError(f"bracket {phases[low]:+.3f} to {phases[high]:+.3f} ps is wider than {width:.3f} ps")
    return phases[low] - charges[low] * (phases[high] - phases[low]) / (charges[high] - charges[low])


def worst_offset(offsets):
    """Largest offset by magnitude, sign kept, with its vcp."""
    if not offsets:
        raise WaveError("no static offset to pick from")
    vcp = max(offsets, key=lambda hold: abs(offsets[hold]))
    return vcp, offsets[vcp]


def analyse(time, vbn, ready, vdd):
    vbn_time = settle_time(time, vbn)
    ready_time = rise_time(time, ready, vdd / 2)
    return vbn_time, ready_time, max(vbn_time, ready_time)


def offset_figures(steps):
    """Static offset at each vcp and the worst of them."""
    offsets = {}
    for vcp in OFFSET_HOLDS:
        for step, phase, first, second in sorted(steps[vcp]):
            print(f"pump_post: vcp {vcp:.2f} V, step {step}, phase {phase:+8.4f} ps,"
                  f" charge {first:+7.3f} and {second:+7.3f} fC")
        offsets[vcp] = static_offset(steps[vcp])
    vcp, worst = worst_offset(offsets)
    figures = {f"static_offset_{round(hold * 100):03d}_ps": offsets[hold] for hold in OFFSET_HOLDS}
    figures["static_offset_ps"] = worst
    print(f"pump_post: largest static offset {worst:+.3f} ps at vcp {vcp:.2f} V")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, vbn, ready = read_wave(os.path.join(folder, "replica.txt"))
        vbn_time, ready_time, settle = analyse(time, vbn, ready, vdd)
        held = read_held(os.path.join(folder, "held.txt"))
        sweep_time, chains = read_sweep(os.path.join(folder, "sweep.txt"))
        figures = sweep_figures(sweep_time, chains, held, vdd)
    except (KeyError, ValueError) as error:
        print(f"pump_post: no usable supply voltage ({error})")
        return 1
    except WaveError as error:
        print(f"pump_post: {error}")
        return 1
    print(f"pump_post: vbn within 1 % at {vbn_time * 1e9:.2f} ns, ready at {ready_time * 1e9:.2f} ns")
    print(f"replica_settle_ns = {settle * 1e9:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # An offset that can't be read leaves its row unmeasured, and the other rows stand
    try:
        offsets = offset_figures(read_bisection(os.path.join(folder, "bisect.txt")))
    except WaveError as error:
        print(f"pump_post: no static offset: {error}")
        return 0
    for name, value in offsets.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
