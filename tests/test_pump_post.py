"""Pump post-processing tests"""

import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "benches", "pump_post.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pump_post  # noqa: E402

VDD = 1.2
TAU = 5e-9


def waveform(ready_at, tau=TAU, stop=80e-9):
    time = numpy.arange(0.0, stop, 10e-12)
    vbn = 0.4 * (1 - numpy.exp(-time / tau))
    ready = VDD * numpy.clip((time - ready_at) / 100e-12 + 0.5, 0, 1)
    return time, vbn, ready


def write(folder, time, vbn, ready):
    path = os.path.join(folder, "replica.txt")
    numpy.savetxt(path, numpy.column_stack([time, vbn, time, ready]))
    return path


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_exponential_settles_at_known_time():
    print("pump_post: exponential with a 5 ns time constant")
    time, vbn, ready = waveform(ready_at=10e-9)
    expected = TAU * numpy.log(100)
    assert pump_post.settle_time(time, vbn) == pytest.approx(expected, abs=0.05e-9)


def test_later_of_vbn_and_ready_is_taken():
    print("pump_post: ready after vbn, then vbn after ready")
    time, vbn, ready = waveform(ready_at=32e-9)
    assert pump_post.analyse(time, vbn, ready, VDD)[2] == pytest.approx(32e-9, abs=0.02e-9)
    time, vbn, ready = waveform(ready_at=10e-9)
    assert pump_post.analyse(time, vbn, ready, VDD)[2] == pytest.approx(TAU * numpy.log(100), abs=0.05e-9)


def test_overshoot_counts_its_last_excursion():
    print("pump_post: ringing that leaves the band after first entering it")
    time = numpy.arange(0.0, 80e-9, 10e-12)
    vbn = 0.4 * (1 - numpy.exp(-time / 4e-9) * numpy.cos(2 * numpy.pi * time / 20e-9))
    error = numpy.abs(vbn - vbn[numpy.searchsorted(time, 69e-9)]) / 0.4
    expected = time[numpy.nonzero((error > 0.01) & (time <= 69e-9))[0][-1]]
    first_entry = time[numpy.nonzero(error < 0.01)[0][0]]
    assert first_entry < expected - 1e-9
    assert pump_post.settle_time(time, vbn) == pytest.approx(expected, abs=0.02e-9)


def test_ready_rising_edge_only():
    print("pump_post: ready that starts high is not a rising edge")
    time = numpy.arange(0.0, 80e-9, 10e-12)
    ready = numpy.where(time < 5e-9, VDD, 0.0)
    ready[time > 30e-9] = VDD
    assert pump_post.rise_time(time, ready, VDD / 2) == pytest.approx(30e-9, abs=0.02e-9)


def test_still_moving_fails():
    print("pump_post: a slow ramp has not settled at the final time")
    time, vbn, ready = waveform(ready_at=10e-9, tau=60e-9)
    with pytest.raises(pump_post.WaveError):
        pump_post.settle_time(time, vbn)


def test_ready_never_rising_fails():
    print("pump_post: ready never rises")
    time, vbn, _ = waveform(ready_at=10e-9)
    with pytest.raises(pump_post.WaveError):
        pump_post.analyse(time, vbn, numpy.zeros_like(time), VDD)


def test_script_prints_figure(tmp_path):
    print("pump_post: whole script on a good file")
    write(tmp_path, *waveform(ready_at=32e-9))
    write_sweep(tmp_path, [chain_gains(1.0, 0.0, 1.0, vcp) for vcp in (0.37, 0.55, 0.75)])
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout
    assert "replica_settle_ns = 32.0" in result.stdout


def test_script_fails_on_missing_file(tmp_path):
    print("pump_post: no waveform file")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "replica_settle_ns" not in result.stdout


def test_script_fails_on_garbled_file(tmp_path):
    print("pump_post: garbled and short waveform files")
    path = write(tmp_path, *waveform(ready_at=32e-9))
    with open(path, "a") as handle:
        handle.write("1.0e-9 0.4 nan? 1.2\n")
    assert run(tmp_path).returncode != 0
    numpy.savetxt(path, numpy.zeros((5, 4)))
    assert run(tmp_path).returncode != 0
    numpy.savetxt(path, numpy.zeros((50, 3)))
    assert run(tmp_path).returncode != 0


# Phase sweeps

PERIOD = 3.2e-9
SWEEP_STEP = 2e-12
HELD = [(0.3, 500.0, 498.0), (0.55, 520.0, 520.0), (0.8, 510.0, 514.0)]


def held_icp_at(vcp):
    volts, ups, downs = zip(*HELD)
    return numpy.interp(vcp, volts, (numpy.array(ups) + numpy.array(downs)) / 2) * 1e-6


def ideal_charge(phases_ps, icp, short_gain, offset_ps, long_gain):
    """Charge in fC with one slope within 50 ps of zero and another beyond."""
    phases_ps = numpy.asarray(phases_ps, dtype=float)
    inner = numpy.clip(phases_ps, -50, 50)
    outer = phases_ps - inner
    return icp * 1e3 * (short_gain * (inner - offset_ps) + long_gain * outer)


def clock(time, rising):
    """A 1.2 V clock with 40 ps edges, high for half a period."""
    points = [(0.0, 0.0)]
    for start in rising:
        points += [(start - 20e-12, 0.0), (start + 20e-12, VDD), (start + PERIOD / 2 - 20e-12, VDD),
                   (start + PERIOD / 2 + 20e-12, 0.0)]
    times, values = zip(*points)
    return numpy.interp(time, times, values)


def sweep_chain(time, gains, swap=False):
    """Current, reference, feedback and vcp of one chain whose phase falls 30 ps a cycle."""
    short_gain, offset_ps, long_gain, icp = gains
    edges = 1e-9 + PERIOD * numpy.arange(27)
    phases = 615e-12 - 30e-12 * numpy.arange(27)
    charges = ideal_charge(phases * 1e12, icp, short_gain, offset_ps, long_gain) * 1e-15
    points = [(0.0, 0.0)]
    for edge, charge in zip(edges, charges):
        points += [(edge + 290e-12, 0.0), (edge + 310e-12, charge / 200e-12), (edge + 490e-12, charge / 200e-12),
                   (edge + 510e-12, 0.0)]
    current = numpy.interp(time, *zip(*points))
    ref, fb = clock(time, edges), clock(time, edges + phases)
    if swap:
        ref, fb = fb, ref
    return [current, ref, fb, numpy.full_like(time, 0.5)]


def write_sweep(folder, chains, stop=90e-9):
    time = numpy.arange(0.0, stop, SWEEP_STEP)
    columns = []
    for chain in chains:
        for wave in sweep_chain(time, chain):
            columns += [time, wave]
    numpy.savetxt(os.path.join(folder, "sweep.txt"), numpy.column_stack(columns))
    numpy.savetxt(os.path.join(folder, "held.txt"), numpy.array(HELD))
    write_bisection(folder, OFFSETS)


def chain_gains(short_gain, offset_ps, long_gain, vcp):
    return (short_gain, offset_ps, long_gain, held_icp_at(vcp))


def sweep_of(short_gain, offset_ps, long_gain, vcp=0.37, swap=False):
    time = numpy.arange(0.0, 90e-9, SWEEP_STEP)
    current, ref, fb, _ = sweep_chain(time, chain_gains(short_gain, offset_ps, long_gain, vcp), swap)
    return pump_post.cycle_charges(time, current, ref, fb, VDD)


def test_sweep_reads_known_gain_and_offset():
    print("pump_post: sweep with gain 0.8, offset +3 ps and long gain 0.95")
    phases, charges = sweep_of(0.8, 3.0, 0.95)
    assert phases[0] == pytest.approx(135.0, abs=0.5)
    assert numpy.all(numpy.diff(phases) == pytest.approx(-30.0, abs=0.5))
    short_gain, offset, long_gain = pump_post.charge_gain(phases, charges, held_icp_at(0.37))
    assert short_gain == pytest.approx(0.8, abs=0.005)
    assert offset == pytest.approx(3.0, abs=0.2)
    assert long_gain == pytest.approx((0.8 * 100 + 0.95 * 170) / 270, abs=0.005)


def test_sweep_offset_keeps_its_sign():
    print("pump_post: offset of -4 ps and a gain above one")
    phases, charges = sweep_of(1.1, -4.0, 1.1)
    short_gain, offset, long_gain = pump_post.charge_gain(phases, charges, held_icp_at(0.37))
    assert short_gain == pytest.approx(1.1, abs=0.005)
    assert offset == pytest.approx(-4.0, abs=0.2)
    assert long_gain == pytest.approx(1.1, abs=0.005)


def test_held_current_sets_the_unit():
    print("pump_post: held currents interpolated at 0.37 and 0.75 V")
    held = numpy.array(HELD)
    assert pump_post.held_icp(held, 0.37) == pytest.approx(held_icp_at(0.37), rel=1e-9)
    assert pump_post.held_icp(held, 0.75) == pytest.approx(513.6e-6, rel=1e-6)
    with pytest.raises(pump_post.WaveError):
        pump_post.held_icp(held, 0.9)


def test_swapped_clocks_fail():
    print("pump_post: reference and feedback swapped")
    phases, charges = sweep_of(0.8, 3.0, 0.95, swap=True)
    with pytest.raises(pump_post.WaveError):
        pump_post.charge_gain(phases, charges, held_icp_at(0.37))


def test_short_sweep_fails():
    print("pump_post: sweep that stops before the negative side")
    phases, charges = sweep_of(0.8, 3.0, 0.95)
    keep = phases > 0
    with pytest.raises(pump_post.WaveError):
        pump_post.charge_gain(phases[keep], charges[keep], held_icp_at(0.37))


def test_script_prints_gains_and_worst(tmp_path):
    print("pump_post: whole script, lowest short gain at each end of the list")
    for gains, worst in (((0.7, 0.9, 0.8), 0.7), ((0.9, 0.8, 0.7), 0.7), ((0.85, 0.6, 0.9), 0.6)):
        write(tmp_path, *waveform(ready_at=32e-9))
        chains = [chain_gains(gain, 2.0, 1.0, vcp) for gain, vcp in zip(gains, (0.37, 0.55, 0.75))]
        write_sweep(tmp_path, chains)
        result = run(tmp_path)
        assert result.returncode == 0, result.stdout
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        assert float(figures["gain_short_min"]) == pytest.approx(worst, abs=0.005)
        assert float(figures["gain_short_055"]) == pytest.approx(gains[1], abs=0.005)
        assert float(figures["offset_075_ps"]) == pytest.approx(2.0, abs=0.2)
        assert "replica_settle_ns = 32.0" in result.stdout


def test_script_fails_on_bad_sweep(tmp_path):
    print("pump_post: missing, garbled and truncated sweep files")
    write(tmp_path, *waveform(ready_at=32e-9))
    chains = [chain_gains(0.9, 1.0, 1.0, vcp) for vcp in (0.37, 0.55, 0.75)]
    write_sweep(tmp_path, chains)
    os.remove(tmp_path / "held.txt")
    result = run(tmp_path)
    assert result.returncode != 0 and "gain_short_min" not in result.stdout
    write_sweep(tmp_path, chains)
    with open(tmp_path / "sweep.txt", "a") as handle:
        handle.write("9.1e-08 0.0 oops\n")
    assert run(tmp_path).returncode != 0
    write_sweep(tmp_path, chains, stop=60e-9)
    result = run(tmp_path)
    assert result.returncode != 0 and "gain_short_min" not in result.stdout


# Static offset by bisection

SLOPE_FC_PS = 0.44
OFFSETS = {0.35: 0.5, 0.55: -1.0, 0.75: 2.0}


def bisection_steps(offset_ps, vcp, slope=SLOPE_FC_PS, unsettled_step=None):
    """Steps of the deck's bisection on a pump that gives slope * (phase - offset) fC a cycle."""
    bound, count = pump_post.OFFSET_BOUND_PS, pump_post.OFFSET_STEPS
    low, high = -bound, bound
    rows = []
    for step in range(count):
        phase = (low + high) / 2
        charge = slope * (phase - offset_ps)
        first = charge + (0.5 if step == unsettled_step else 0.0)
        rows.append((step, vcp, phase, first, charge))
        if charge > 0:
            high = phase
        else:
            low = phase
    ends = [end for end in (low, high) if abs(end) == bound]
    if ends:
        charge = slope * (ends[0] - offset_ps)
        rows.append((count, vcp, ends[0], charge, charge))
    return rows


def write_bisection(folder, offsets, **options):
    rows = [row for vcp, offset in offsets.items() for row in bisection_steps(offset, vcp, **options)]
    numpy.savetxt(os.path.join(folder, "bisect.txt"), numpy.array(rows))


def steps_of(offset_ps, **options):
    return [(step, phase, first, second) for step, _, phase, first, second in bisection_steps(offset_ps, 0.55, **options)]


@pytest.mark.parametrize("offset", [2.3, -4.1, 0.0])
def test_bisection_reads_known_offset(offset):
    print(f"pump_post: bisection on a pump whose charge crosses zero at {offset} ps")
    assert pump_post.static_offset(steps_of(offset)) == pytest.approx(offset, abs=0.01)


def test_offset_near_the_bound_uses_the_end_step():
    print("pump_post: offset at 11.9 ps, the bracket's end read after the last step")
    steps = steps_of(11.9)
    assert len(steps) == pump_post.OFFSET_STEPS + 1
    assert pump_post.static_offset(steps) == pytest.approx(11.9, abs=0.01)


def test_offset_beyond_the_bound_fails():
    print("pump_post: offsets of +20 and -20 ps, outside the bracket")
    for offset in (20.0, -20.0):
        with pytest.raises(pump_post.WaveError):
            pump_post.static_offset(steps_of(offset))


def test_unsettled_step_fails():
    print("pump_post: one step whose two cycles differ by 0.5 fC")
    with pytest.raises(pump_post.WaveError):
        pump_post.static_offset(steps_of(1.0, unsettled_step=3))


def test_wrong_sign_or_missing_steps_fail():
    print("pump_post: a pump that corrects the wrong way, and a bisection cut short")
    with pytest.raises(pump_post.WaveError):
        pump_post.static_offset(steps_of(1.0, slope=-SLOPE_FC_PS))
    with pytest.raises(pump_post.WaveError):
        pump_post.static_offset(steps_of(1.0)[:-2])
    with pytest.raises(pump_post.WaveError):
        pump_post.static_offset(steps_of(1.0)[1:])


@pytest.mark.parametrize("offsets, worst", [({0.35: 1.0, 0.55: -3.0, 0.75: 2.0}, (0.55, -3.0)),
                                            ({0.35: -3.0, 0.55: 1.0, 0.75: 2.5}, (0.35, -3.0)),
                                            ({0.35: 0.2, 0.55: -1.0, 0.75: 4.0}, (0.75, 4.0))])
def test_worst_offset_keeps_its_sign_in_every_order(offsets, worst):
    print(f"pump_post: offsets {offsets}")
    assert pump_post.worst_offset(offsets) == worst


def test_script_prints_each_offset_and_the_worst(tmp_path):
    print("pump_post: whole script with offsets of +0.5, -1.0 and +2.0 ps")
    write(tmp_path, *waveform(ready_at=32e-9))
    write_sweep(tmp_path, [chain_gains(1.0, 0.0, 1.0, vcp) for vcp in (0.37, 0.55, 0.75)])
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["static_offset_035_ps"]) == pytest.approx(0.5, abs=0.01)
    assert float(figures["static_offset_055_ps"]) == pytest.approx(-1.0, abs=0.01)
    assert float(figures["static_offset_ps"]) == pytest.approx(2.0, abs=0.01)


def test_script_prints_no_offset_on_bad_bisection(tmp_path):
    print("pump_post: missing, garbled and one-chain bisection files leave the offset unprinted")
    write(tmp_path, *waveform(ready_at=32e-9))
    write_sweep(tmp_path, [chain_gains(1.0, 0.0, 1.0, vcp) for vcp in (0.37, 0.55, 0.75)])
    os.remove(tmp_path / "bisect.txt")
    garbled = "7 0.55 oops 0.1 0.1\n"
    for damage in ("missing", "garbled", "one chain"):
        if damage == "garbled":
            write_bisection(tmp_path, OFFSETS)
            with open(tmp_path / "bisect.txt", "a") as handle:
                handle.write(garbled)
        elif damage == "one chain":
            write_bisection(tmp_path, {0.55: 1.0})
        result = run(tmp_path)
        assert "static_offset" not in result.stdout and "no static offset" in result.stdout, damage
        assert "gain_short_min" in result.stdout
