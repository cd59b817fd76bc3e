"""Divider bench post-processing tests"""

import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "benches", "divider_post.py")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import divider_post  # noqa: E402

STEP = 2e-12
RAMP = 10e-12
VDD = 1.2
START = 2e-9
SWITCH = 26e-9
STOP = 50e-9
END = 58e-9
DELAY = 30e-12
BIT_DELAY = 40e-12
BIAS_SETTLED = 12e-9


def digital(time, events, initial, low=0.0, high=VDD):
    """A logic wave that moves to each (time, bit) in events with a linear edge."""
    value = numpy.full_like(time, low + (high - low) * initial)
    level = initial
    for moment, bit in events:
        if bit != level:
            value += (bit - level) * (high - low) * numpy.clip((time - moment) / RAMP + 0.5, 0, 1)
            level = bit
    return value


def johnson_step(state):
    q0, q1, q2, q3 = (int(bit) for bit in state)
    q2_next = int(q0 + q1 + q2 >= 2)
    return f"{1 - q3}{q0}{q2_next}{q2}"


def state_events(edges, first_state, step=johnson_step):
    """Per-bit events for a counter clocked at edges, and the states it walks."""
    events = [[], [], [], []]
    state = first_state
    states = [state]
    for edge in edges:
        following = step(state)
        for bit in range(4):
            events[bit].append((edge + BIT_DELAY, int(following[bit])))
        state = following
        states.append(state)
    return events, states


def make_wave(clock_divide=4, step=johnson_step, stop_level=0.0, duty=0.5, glitch=None,
              illegal_start="0010", delay=DELAY):
    """A run of the chain as the deck writes it, built from its logic with known timing."""
    time = numpy.arange(0.0, END, STEP)

    # input at 10 GHz, then 8.5 GHz, with a continuous phase
    frequency = numpy.where(time < SWITCH, 10e9, 8.5e9)
    phase = 2 * numpy.pi * numpy.cumsum(numpy.where(time > START, frequency, 0.0)) * STEP
    env = ((time >= START) & (time <= STOP)).astype(float)
    signal = 0.25 * env * numpy.sin(phase)
    above = signal > 0
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    input_edges = time[index + 1]

    # second divider output and the inverting cml2cmos
    quarter = input_edges[::clock_divide]
    half_cycle = clock_divide // 2
    c2c_events = []
    ck25_events = []
    for number, edge in enumerate(input_edges[: len(input_edges) - clock_divide]):
        if number % clock_divide == 0:
            following = input_edges[number + clock_divide]
            c2c_events += [(edge, 1), (input_edges[number + half_cycle], 0)]
            ck25_events += [(edge + delay, 0),
                            (edge + delay + (1 - duty) * (following - edge), 1)]
    c2c_input = digital(time, c2c_events, 0, -0.3, 0.3)
    ck25_rising = numpy.array([moment for moment, bit in ck25_events if bit == 1])
    ck25_events.append((STOP + 1e-9, 0 if stop_level < VDD / 2 else 1))
    ck25 = digital(time, ck25_events, 1)
    if stop_level not in (0.0, VDD):
        late = time > STOP + 2e-9
        ck25[late] = stop_level

    # Johnson counter of the chain, from reset
    events, _ = state_events(ck25_rising, "0000", step)
    bits = [digital(time, events[bit], 0) for bit in range(4)]
    if glitch is not None:
        bit, moment = glitch
        level = numpy.interp(moment, time, bits[bit])
        bits[bit] += (VDD - 2 * level) * numpy.clip(1 - numpy.abs(time - moment) / 30e-12, 0, 1)
    fb = digital(time, [(moment + 50e-12, level) for moment, level in events[3]], 0)

    # preset counter from its illegal start
    ill_rising = numpy.arange(3e-9, END - 0.9e-9, 800e-12)
    ill_events = []
    for edge in ill_rising:
        ill_events += [(edge, 1), (edge + 400e-12, 0)]
    ck_ill = digital(time, ill_events, 0)
    events, _ = state_events(ill_rising, illegal_start, step)
    ill_bits = [digital(time, events[bit], int(illegal_start[bit])) for bit in range(4)]

    current = numpy.where(time > STOP + 2e-9, -20e-6, -300e-6)
    vbt = 0.9 * numpy.clip(time / BIAS_SETTLED, 0, 1)
    columns = [time, signal, c2c_input, ck25, fb, *bits, ck_ill, *ill_bits,
               numpy.full_like(time, VDD), env, current, vbt]
    return dict(zip(divider_post.COLUMNS, columns))


def write_wave(path, wave):
    data = numpy.column_stack([wave[name] for name in divider_post.COLUMNS])
    header = " ".join(divider_post.COLUMNS)
    numpy.savetxt(path, data, header=header, comments="")


def test_good_chain_reads_known_figures():
    figures = divider_post.analyse(make_wave())
    assert figures["divide_ratio"] == 32
    assert figures["fb_cycles_counted"] >= 8
    assert figures["johnson_ok"] == 1
    assert figures["johnson_recover_clocks"] == 3
    assert figures["johnson_recover_ok"] == 1
    assert figures["c2c_stop_v"] == pytest.approx(0.0, abs=1e-3)
    assert figures["c2c_stop_ua"] == pytest.approx(20.0, rel=1e-3)
    assert figures["c2c_duty_pct"] == pytest.approx(50.0, abs=1.0)
    assert figures["c2c_delay_ps"] == pytest.approx(30.0, abs=2.0)
    assert figures["fb_rise_ps"] == pytest.approx(8.0, abs=1.0)
    assert figures["fb_period_ns"] == pytest.approx(3.2, abs=0.01)
    assert figures["bias_settled_ns"] == pytest.approx(12.0 * 0.98, abs=0.05)


def test_long_delay_across_a_frequency_step_still_counts_32():
    wave = make_wave(delay=430e-12)
    figures = divider_post.analyse(wave)
    assert figures["divide_ratio"] == 32
    edges = divider_post.rising(wave["time"], wave["input"], 0.0)
    steps = divider_post.frequency_steps(edges[(edges > START) & (edges < STOP)])
    assert len(steps) == 1
    assert steps[0] == pytest.approx(SWITCH, abs=0.2e-9)


def test_half_ratio_is_caught():
    figures = divider_post.analyse(make_wave(clock_divide=2))
    assert figures["divide_ratio"] == 16


def test_duty_is_not_inverted():
    figures = divider_post.analyse(make_wave(duty=0.4))
    assert figures["c2c_duty_pct"] == pytest.approx(40.0, abs=1.0)


def test_plain_johnson_never_leaves_the_illegal_cycle():
    def plain(state):
        q0, q1, q2, q3 = (int(bit) for bit in state)
        return f"{1 - q3}{q0}{q1}{q2}"

    figures = divider_post.analyse(make_wave(step=plain))
    assert figures["johnson_ok"] == 1
    assert figures["johnson_recover_ok"] == 0
    assert figures["johnson_recover_clocks"] == -1


def test_wrong_order_fails():
    def backward(state):
        q0, q1, q2, q3 = (int(bit) for bit in state)
        return f"{q1}{q2}{q3}{1 - q0}"

    figures = divider_post.analyse(make_wave(step=backward))
    assert figures["johnson_ok"] == 0


def test_late_state_bits_still_walk():
    wave = make_wave()
    shift = int(round(330e-12 / STEP))
    for name in ("j0", "j1", "j2", "j3"):
        wave[name] = numpy.concatenate([numpy.full(shift, wave[name][0]), wave[name][:-shift]])
    figures = divider_post.analyse(wave)
    assert figures["johnson_ok"] == 1


def test_two_bits_at_once_fail():
    def jump(state):
        q0, q1, q2, q3 = (int(bit) for bit in state)
        return f"{1 - q3}{q0}{q0}{q2}" if state == "1000" else johnson_step(state)

    figures = divider_post.analyse(make_wave(step=jump))
    assert figures["johnson_ok"] == 0


def test_glitch_fails():
    figures = divider_post.analyse(make_wave(glitch=(1, 30.1e-9)))
    assert figures["johnson_ok"] == 0


def test_legal_start_is_refused():
    with pytest.raises(divider_post.WaveError):
        divider_post.analyse(make_wave(illegal_start="1000"))


@pytest.mark.parametrize("level, distance", [(0.6, 0.6), (1.17, 0.03), (0.05, 0.05), (-0.02, 0.02)])
def test_stopped_level(level, distance):
    figures = divider_post.analyse(make_wave(stop_level=level))
    assert figures["c2c_stop_v"] == pytest.approx(distance, abs=1e-3)


@pytest.mark.parametrize("counts, worst", [
    ([32, 31, 32, 33], 33), ([33, 32, 31, 32], 33),
    ([32, 34, 31], 34), ([31, 32, 34], 34), ([32, 32], 32), ([16, 32], 16), ([32, 16], 16),
])
def test_worst_ratio_in_both_orders(counts, worst):
    assert divider_post.worst_ratio(counts) == worst


def test_unsettled_bias_fails():
    wave = make_wave()
    wave["vbt"] = 0.9 * numpy.clip(wave["time"] / (STOP - 2e-9), 0, 1)
    with pytest.raises(divider_post.WaveError):
        divider_post.analyse(wave)


def test_run_stopped_early_fails():
    wave = make_wave()
    keep = wave["time"] < STOP + 4e-9
    short = {name: column[keep] for name, column in wave.items()}
    with pytest.raises(divider_post.WaveError):
        divider_post.analyse(short)


def test_script_reads_a_written_run(tmp_path):
    path = tmp_path / "divider_wave.dat"
    write_wave(path, make_wave())
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "divide_ratio = 32" in result.stdout
    assert "johnson_ok = 1" in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.dat")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_garbled_file_fails():
    path = os.path.join(CASES, "divider_garbled.dat")
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not numeric" in result.stderr


def test_short_columns_fail(tmp_path):
    path = tmp_path / "divider_wave.dat"
    rows = "\n".join(f"{index * 1e-12} 0.1 0.2" for index in range(200))
    path.write_text(rows + "\n")
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert result.returncode != 0
