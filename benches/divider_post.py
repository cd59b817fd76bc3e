"""Divider chain ratio, Johnson state order and cml2cmos hold"""

import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

COLUMNS = [
    "time", "input", "c2c_input", "ck25", "fb", "j0", "j1", "j2", "j3",
    "ck_ill", "ij0", "ij1", "ij2", "ij3", "vdd", "env", "c2c_current", "vbt",
]
LEGAL_CYCLE = ["0000", "1000", "1100", "1110", "1111", "0111", "0011", "0001"]
ILLEGAL_START = "0010"
MAX_RECOVERY_CLOCKS = 3
SAMPLE_BEFORE_EDGE = 20e-12
SETTLE_FB_EDGES = 1
MIN_FB_CYCLES = 5
BIAS_TOLERANCE = 0.02
MIN_STATE_CLOCKS = 24
STOP_SETTLE = 3e-9
STOP_WINDOW = 1.5e-9
STEP_GUARD = 1e-9
FIRST_FREQUENCY = 10e9


WaveError = measure.MeasureError


def read_wave(path):
    data = measure.read_table(path, len(COLUMNS), 100)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def crossings(time, value, level):
    return measure.signed_crossings(time, value, level)


def rising(time, value, level):
    times, directions = crossings(time, value, level)
    return times[directions > 0]


def falling(time, value, level):
    times, directions = crossings(time, value, level)
    return times[directions < 0]


def running_window(wave):
    """Start and end of the stretch where the input runs at full swing."""
    on = numpy.nonzero(wave["env"] > 0.99)[0]
    if len(on) == 0:
        raise WaveError("the input never runs")
    if numpy.any(numpy.diff(on) != 1):
        raise WaveError("the input starts more than once")
    return wave["time"][on[0]], wave["time"][on[-1]]


def bias_settled(wave, start, stop):
    """First time after which vbt stays within 2 % of its level over the last 40 % of the run."""
    time = wave["time"]
    running = (time >= start) & (time <= stop)
    tail = running & (time >= stop - 0.4 * (stop - start))
    final = float(numpy.mean(wave["vbt"][tail]))
    if final <= 0.1:
        raise WaveError(f"vbt never comes up ({final:.3f} V)")
    off = numpy.nonzero(running & (numpy.abs(wave["vbt"] - final) > BIAS_TOLERANCE * final))[0]
    if len(off) == 0:
        return start, final
    settled = time[off[-1]]
    if settled >= stop - 0.4 * (stop - start):
        raise WaveError(f"vbt has not settled by {settled * 1e9:.2f} ns")
    return max(settled, start), final


def frequency_steps(input_edges):
    """Times where the input period changes by more than 2 %."""
    periods = numpy.diff(input_edges)
    change = numpy.abs(numpy.diff(periods)) > 0.02 * periods[1:]
    return input_edges[1:-1][change]


def divide_counts(wave, start, stop):
    """Input cycles counted in each whole fb cycle, from the settle edge on.

    The chain's delay spans a few input cycles, so a cycle that follows a frequency step can count
    one more or one less without a fault. Such cycles are left out.
    """
    half = 0.5 * numpy.median(wave["vdd"])
    fb_edges = rising(wave["time"], wave["fb"], half)
    fb_edges = fb_edges[(fb_edges > start) & (fb_edges < stop)][SETTLE_FB_EDGES:]
    input_edges = rising(wave["time"], wave["input"], 0.0)
    steps = frequency_steps(input_edges[(input_edges > start) & (input_edges < stop)])
    counts = numpy.histogram(input_edges, bins=fb_edges)[0]
    keep = [not numpy.any((steps > first - STEP_GUARD) & (steps < second))
            for first, second in zip(fb_edges[:-1], fb_edges[1:])]
    counts = counts[numpy.array(keep, dtype=bool)]
    if len(counts) < MIN_FB_CYCLES:
        raise WaveError(f"only {len(counts)} whole fb cycles while the input runs steadily")
    return counts, fb_edges


def worst_ratio(counts, target=32):
    """The count farthest from the target; the larger one when two are equally far."""
    counts = numpy.asarray(counts)
    if len(counts) == 0:
        raise WaveError("no fb cycle to count")
    distance = numpy.abs(counts - target)
    farthest = counts[distance == distance.max()]
    return int(farthest.max())


def sample_states(time, clock, bits, vdd, start, stop):
    """The state bits read just before each rising clock edge, and their crossings in between."""
    half = 0.5 * vdd
    edges = rising(time, clock, half)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 2:
        raise WaveError("the counter clock hardly runs")
    states = []
    for edge in edges:
        moment = edge - SAMPLE_BEFORE_EDGE
        levels = [numpy.interp(moment, time, bit) for bit in bits]
        for level in levels:
            if half * 0.2 < level < half * 1.8:
                raise WaveError(f"a state bit sits at {level:.3f} V at {moment * 1e9:.3f} ns")
        states.append("".join("1" if level > half else "0" for level in levels))
    moves = []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = (time > first - SAMPLE_BEFORE_EDGE) & (time < second - SAMPLE_BEFORE_EDGE)
        moves.append([len(crossings(time[inside], bit[inside], half)[0]) for bit in bits])
    return states, moves


def state_walk(time, clock, bits, vdd, start, stop):
    """The states that the bits pass through, one bit crossing at a time, and the clock count.

    The state bits lag the clock by up to most of a period at the slow corner, so the walk is read
    from the bits' own crossings rather than at a fixed point of the clock.
    """
    half = 0.5 * vdd

    # start midway between the first two crossings, where every bit is settled
    moments = numpy.sort(numpy.concatenate(
        [crossings(time[(time >= start) & (time <= stop)], bit[(time >= start) & (time <= stop)],
                   half)[0] for bit in bits]))
    if len(moments) < 2:
        raise WaveError("the state bits hardly move")
    start = 0.5 * (moments[0] + moments[1])
    inside = (time >= start) & (time <= stop)
    levels = [numpy.interp(start, time, bit) for bit in bits]
    for level in levels:
        if half * 0.2 < level < half * 1.8:
            raise WaveError(f"a state bit sits at {level:.3f} V at {start * 1e9:.3f} ns")
    state = ["1" if level > half else "0" for level in levels]
    events = []
    for index, bit in enumerate(bits):
        times, directions = crossings(time[inside], bit[inside], half)
        events += [(moment, index, direction) for moment, direction in zip(times, directions)]
    events.sort()
    states = ["".join(state)]
    consistent = True
    for moment, index, direction in events:
        following = "1" if direction > 0 else "0"
        if state[index] == following:
            consistent = False
        state[index] = following
        states.append("".join(state))
    edges = rising(time, clock, half)
    clocks = int(numpy.count_nonzero((edges > start) & (edges < stop)))
    return states, clocks, consistent


def walks_legal_by_crossings(states, clocks, consistent):
    """True when the crossings step through the legal cycle in order, one state a clock."""
    if not consistent or any(state not in LEGAL_CYCLE for state in states):
        return False
    for first, second in zip(states[:-1], states[1:]):
        if second != LEGAL_CYCLE[(LEGAL_CYCLE.index(first) + 1) % len(LEGAL_CYCLE)]:
            return False
    return abs((len(states) - 1) - clocks) <= 1


def walks_legal(states, moves):
    """True when every state is legal and each clock steps to the next one with one clean bit change."""
    if any(state not in LEGAL_CYCLE for state in states):
        return False
    for index in range(len(states) - 1):
        following = LEGAL_CYCLE[(LEGAL_CYCLE.index(states[index]) + 1) % len(LEGAL_CYCLE)]
        if states[index + 1] != following or sum(moves[index]) != 1:
            return False
    return True


def recovery(states, moves):
    """Clocks from the preset illegal state into the legal cycle, and whether it stays there."""
    if states[0] != ILLEGAL_START:
        raise WaveError(f"the preset counter starts at {states[0]}, not {ILLEGAL_START}")
    legal = [index for index, state in enumerate(states) if state in LEGAL_CYCLE]
    if not legal:
        return None, False
    first = legal[0]
    return first, walks_legal(states[first:], moves[first:])


def stopped_level(wave, stop):
    """Worst distance of the cml2cmos output from its nearest rail, and its mean supply current."""
    time = wave["time"]
    begin = stop + STOP_SETTLE
    if time[-1] - begin < STOP_WINDOW:
        raise WaveError("the run ends before cml2cmos has settled with the input stopped")
    window = time >= time[-1] - STOP_WINDOW
    output = wave["ck25"][window]
    vdd = wave["vdd"][window]
    distance = numpy.minimum(numpy.abs(output), numpy.abs(vdd - output))
    return float(distance.max()), float(-wave["c2c_current"][window].mean())


def duty_and_delay(wave, start, stop):
    """cml2cmos duty cycle and delay from its input's rising crossing to its falling output edge."""
    time = wave["time"]
    half = 0.5 * numpy.median(wave["vdd"])
    ups = rising(time, wave["ck25"], half)
    downs = falling(time, wave["ck25"], half)
    ups = ups[(ups > start) & (ups < stop)]
    if len(ups) < 4:
        raise WaveError("cml2cmos hardly toggles while the input runs")
    highs = []
    for first, second in zip(ups[:-1], ups[1:]):
        down = downs[(downs > first) & (downs < second)]
        if len(down) != 1:
            raise WaveError("cml2cmos output has a runt or a missing edge")
        highs.append((down[0] - first) / (second - first))
    inputs = rising(time, wave["c2c_input"], 0.0)
    inputs = inputs[(inputs > start) & (inputs < stop)]
    delays = []
    for edge in inputs:
        later = downs[downs > edge]
        if len(later):
            delays.append(later[0] - edge)
    if not delays:
        raise WaveError("no cml2cmos delay to measure")
    return 100.0 * float(numpy.mean(highs)), float(numpy.median(delays))


def stretch_at(wave, frequency, start, stop):
    """First and last input edge of the stretch that runs within 2 % of frequency."""
    edges = rising(wave["time"], wave["input"], 0.0)
    edges = edges[(edges > start) & (edges < stop)]
    periods = numpy.diff(edges)
    matching = numpy.nonzero(numpy.abs(periods * frequency - 1.0) < 0.02)[0]
    if len(matching) < 64:
        raise WaveError(f"the input hardly runs at {frequency / 1e9:g} GHz")
    return edges[matching[0]], edges[matching[-1] + 1]


def analyse(wave):
    start, stop = running_window(wave)
    vdd = float(numpy.median(wave["vdd"]))
    print(f"input runs from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, vdd {vdd:.3f} V")

    # read only once the bias has settled
    start, vbt = bias_settled(wave, start, stop)
    print(f"vbt settles at {vbt:.3f} V by {start * 1e9:.2f} ns")

    # count the whole chain
    counts, fb_edges = divide_counts(wave, start, stop)
    ratio = worst_ratio(counts)
    print(f"counted {len(counts)} fb cycles, input cycles each from {counts.min()} to {counts.max()}")

    # walk the Johnson state of the chain
    bits = [wave[name] for name in ("j0", "j1", "j2", "j3")]
    chain_states, clocks, consistent = state_walk(
        wave["time"], wave["ck25"], bits, vdd, fb_edges[0], stop - STEP_GUARD)
    if clocks < MIN_STATE_CLOCKS:
        raise WaveError(f"only {clocks} counter clocks read")
    johnson_ok = walks_legal_by_crossings(chain_states, clocks, consistent)
    print(f"read {len(chain_states)} Johnson states in {clocks} clocks: {' '.join(chain_states[:9])} ...")

    # recover from the illegal start
    bits = [wave[name] for name in ("ij0", "ij1", "ij2", "ij3")]
    states, moves = sample_states(wave["time"], wave["ck_ill"], bits, vdd, 0.0, wave["time"][-1])
    if len(states) < MIN_STATE_CLOCKS:
        raise WaveError(f"only {len(states)} clocks of the preset counter read")
    clocks, stays = recovery(states, moves)
    print(f"preset counter: {' '.join(states[:6])} ...")
    recover_ok = clocks is not None and clocks <= MAX_RECOVERY_CLOCKS and stays

    # hold a rail with the input stopped
    stop_v, stop_current = stopped_level(wave, stop)

    # duty cycle and delay over the 10 GHz stretch
    first_start, first_step = stretch_at(wave, FIRST_FREQUENCY, fb_edges[0], stop)
    duty, delay = duty_and_delay(wave, first_start, first_step)

    # fb edge and period over the same stretch
    fb_low, fb_high = 0.1 * vdd, 0.9 * vdd
    lows = rising(wave["time"], wave["fb"], fb_low)
    highs = rising(wave["time"], wave["fb"], fb_high)
    rise_times = [highs[highs > low][0] - low for low in lows
                  if first_start <= low < first_step and numpy.any(highs > low)]
    if not rise_times:
        raise WaveError("no fb rising edge to time")
    periods = numpy.diff(fb_edges[(fb_edges >= first_start) & (fb_edges < first_step)])
    if len(periods) == 0:
        raise WaveError("no whole fb period at 10 GHz")

    return {
        "divide_ratio": ratio,
        "fb_cycles_counted": len(counts),
        "johnson_ok": int(johnson_ok),
        "johnson_clocks_read": len(chain_states),
        "johnson_recover_clocks": -1 if clocks is None else clocks,
        "johnson_recover_ok": int(recover_ok),
        "c2c_stop_v": stop_v,
        "c2c_stop_ua": 1e6 * stop_current,
        "c2c_duty_pct": duty,
        "c2c_delay_ps": 1e12 * delay,
        "bias_settled_ns": 1e9 * start,
        "fb_rise_ps": 1e12 * float(numpy.mean(rise_times)),
        "fb_period_ns": 1e9 * float(numpy.mean(periods)),
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "divider_wave.dat")
    print(f"reading {path}")
    try:
        figures = analyse(read_wave(path))
    except WaveError as error:
        print(f"divider_post: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
