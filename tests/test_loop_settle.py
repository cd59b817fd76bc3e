"""Settling run fitting and figure tests"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402
import loop_settle  # noqa: E402

POINTS = [(0.45, 9.80e9), (0.65, 10.20e9)]


def test_two_points_give_frequency_and_gain():
    f0, gain = loop_settle.fit_points(POINTS, 0.55)
    print(f"fit: {f0 / 1e9:.4f} GHz at 0.55 V, {gain / 1e6:.1f} MHz/V")
    assert gain == pytest.approx(2.0e9, rel=1e-9)
    assert f0 == pytest.approx(10.0e9, rel=1e-9)
    f_low, _ = loop_settle.fit_points(POINTS, 0.45)
    assert f_low == pytest.approx(9.80e9, rel=1e-9)


def test_points_out_of_order_fit_the_same():
    forward = loop_settle.fit_points(POINTS, 0.6)
    backward = loop_settle.fit_points(POINTS[::-1], 0.6)
    print("forward", forward, "backward", backward)
    assert backward == pytest.approx(forward, rel=1e-12)
    assert forward[0] == pytest.approx(10.1e9, rel=1e-9)


def test_three_points_take_the_best_line():
    points = [(0.35, 9.70e9), (0.55, 10.05e9), (0.75, 10.30e9)]
    f0, gain = loop_settle.fit_points(points, 0.55)
    assert gain == pytest.approx(1.5e9, rel=1e-9)
    assert f0 == pytest.approx(10.0167e9, rel=1e-5)


@pytest.mark.parametrize("points", [
    [(0.45, 9.8e9)],
    [],
    [(0.45, 9.8e9), (0.45, 10.2e9)],
    [(0.45, 10.2e9), (0.65, 9.8e9)],
    [(0.45, 9.8e9), (0.65, float("nan"))],
    [(0.45, 9.8e9), ("high", 10.2e9)],
    [(0.45, 9.8e9), (0.65,)],
])
def test_bad_points_fail(points):
    with pytest.raises(loop_settle.SettleError):
        loop_settle.fit_points(points, 0.55)


def test_load_fit_recovers_a_known_network():
    freq = np.logspace(6, 9, 61)
    omega = 2 * np.pi * freq
    admittance = 1j * omega * 350e-15 + 1 / (50e3 + 1 / (1j * omega * 130e-15))
    load = loop_settle.fit_load(freq, admittance.real, admittance.imag)
    print(load)
    assert load["cvar"] == pytest.approx(350e-15, rel=0.01)
    assert load["cslow"] == pytest.approx(130e-15, rel=0.02)
    assert load["rslow"] == pytest.approx(50e3, rel=0.03)
    assert load["error"] < 0.01


def test_load_fit_fails_on_bad_sweeps():
    freq = np.logspace(6, 9, 61)
    admittance = 1j * 2 * np.pi * freq * 300e-15
    with pytest.raises(loop_settle.SettleError):
        loop_settle.fit_load(freq[:5], admittance.real[:5], admittance.imag[:5])
    broken = admittance.imag.copy()
    broken[7] = np.nan
    with pytest.raises(loop_settle.SettleError):
        loop_settle.fit_load(freq, admittance.real, broken)
    with pytest.raises(loop_settle.SettleError):
        loop_settle.fit_load(freq, admittance.real, -admittance.imag)


def test_admittance_interpolates_on_log_frequency():
    freq = np.array([1e6, 1e7, 1e8])
    capacitance = np.array([900e-15, 600e-15, 300e-15])
    real = np.array([1e-6, 4e-6, 7e-6])
    imag = 2 * np.pi * freq * capacitance
    c, g = loop_settle.admittance_at(freq, real, imag, math.sqrt(1e6 * 1e7))
    assert c == pytest.approx(750e-15, rel=1e-9)
    assert g == pytest.approx(2.5e-6, rel=1e-9)
    with pytest.raises(loop_settle.SettleError):
        loop_settle.admittance_at(freq, real, imag, 1e9)


def write_run(path, errors_ps, close, stop, ready_at=5e-9):
    """Reference and fb with 40 ps edges, fb lagging the reference by each error in turn."""
    period = loop_settle.REF_PERIOD
    t = np.arange(0, stop + 1e-12, 2e-12)
    first = close - period / 2
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    for cycle, error in enumerate(errors_ps):
        edge = first + cycle * period
        for wave, when in ((ref, edge), (fb, edge + error * 1e-12)):
            wave += np.clip((t - when) / 40e-12 + 0.5, 0, 1) - np.clip((t - when - period / 2) / 40e-12 + 0.5, 0, 1)
    tune = 0.55 + 1e-3 * t / stop
    vdd = np.full_like(t, 1.2)
    ready = np.where(t > ready_at, 1.2, 0.0)
    names = loop_settle.VECTORS
    with open(path, "w") as handle:
        handle.write(" ".join(f"time {name}" for name in names) + "\n")
        for row in zip(t, ref * 1.2, fb * 1.2, tune, vdd, ready):
            handle.write(" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) + "\n")


def case(last):
    errors = [300.0, 120.0, 90.0, 60.0, 40.0, 25.0, 15.0, 8.0] + list(last)
    cycles = len(errors) - 1
    close = 20e-9
    return errors, close, close + cycles * loop_settle.REF_PERIOD, cycles


@pytest.mark.parametrize("last, worst", [
    ((4, -3, 2, -2, 1, -1, 2, -6), 6.0),
    ((-6, 4, 2, -2, 1, -1, 2, 3), 6.0),
    ((5, 3, 2, 2, 1, 1, 2, -4), 5.0),
])
def test_settle_figures_known_run(tmp_path, last, worst):
    errors, close, stop, cycles = case(last)
    write_run(tmp_path / "loop.dat", errors, close, stop)
    result, times, errors_ps = loop_settle.settle_figures(tmp_path / "loop.dat", close, stop, cycles)
    print(result)

    # The clearing edge is left out and fb lagging reads positive
    assert result["start_error_ps"] == pytest.approx(120.0, abs=0.05)
    assert result["phase_error_ps"] == pytest.approx(worst, abs=0.05)
    assert result["static_offset_ps"] == pytest.approx(np.mean(last), abs=0.05)
    assert result["lock_cycles"] == 5
    assert result["vtune_final_v"] == pytest.approx(0.551, abs=1e-6)


def test_settle_figures_fail_on_short_or_missing_run(tmp_path):
    errors, close, stop, cycles = case((1, -1, 1, -1, 1, -1, 1, -1))
    write_run(tmp_path / "loop.dat", errors, close, stop)
    with pytest.raises(measure.MeasureError):
        loop_settle.settle_figures(tmp_path / "loop.dat", close, stop + 1e-9, cycles)
    with pytest.raises(measure.MeasureError):
        loop_settle.settle_figures(tmp_path / "loop.dat", close, stop, cycles + 3)
    with pytest.raises(measure.MeasureError):
        loop_settle.settle_figures(tmp_path / "none.dat", close, stop, cycles)

    # Pump not ready when the loop closed
    write_run(tmp_path / "late.dat", errors, close, stop, ready_at=close + 1e-9)
    with pytest.raises(measure.MeasureError):
        loop_settle.settle_figures(tmp_path / "late.dat", close, stop, cycles)


def test_command_line_needs_points(tmp_path):
    script = os.path.join(ROOT, "benches", "loop_settle.py")
    result = subprocess.run([sys.executable, script, str(tmp_path), "--band", "4", "--trim", "1",
                             "--point", "0.45", "9.8e9"], capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")})
    print(result.stdout, result.stderr)
    assert result.returncode != 0


# Oscillator fit around the lock point

def test_local_fit_takes_the_points_near_the_lock_point():
    # Gain 0.4 GHz/V near 0.60 V, with far points on a steeper part of the curve
    points = [(0.45, 9.80e9), (0.55, 9.95e9), (0.59, 9.996e9), (0.605, 10.002e9), (0.62, 10.008e9)]
    lock, gain, near = loop_settle.local_fit(points)
    print(f"lock {lock:.4f} V, {gain / 1e6:.0f} MHz/V on {near}")
    assert gain == pytest.approx(0.4e9, rel=1e-6)
    assert lock == pytest.approx(0.6, abs=1e-6)
    assert len(near) == 3


def test_local_fit_in_either_order_and_fb_slow_or_fast():
    low = [(0.48, 9.99e9), (0.5, 10.01e9)]
    for points in (low, low[::-1]):
        lock, gain, _ = loop_settle.local_fit(points)
        assert gain == pytest.approx(1.0e9, rel=1e-6)
        assert lock == pytest.approx(0.49, abs=1e-6)


@pytest.mark.parametrize("points", [
    [(0.60, 10.0e9), (0.603, 10.001e9)],
    [(0.40, 9.9e9), (0.70, 10.1e9)],
    [(0.60, 10.0e9)],
    [(0.60, 10.0e9), (0.62, 9.99e9)],
    [(0.60, 10.0e9), (0.62, float("nan"))],
    [(0.60, 10.0e9), ("x", 10.0e9)],
])
def test_local_fit_refuses_points_that_do_not_pin_the_gain(points):
    with pytest.raises(loop_settle.SettleError):
        loop_settle.local_fit(points)


# Run until two windows agree

def test_window_change_known_answer_both_signs():
    errors = ([9.0] * 8 + [0.0] * 8 + [1.0, -2.0, 0.5, 0.0, 0.0, 0.0, 0.0, 0.0]
              + [1.2, -0.5, 0.5, 0.1, 0.0, 0.0, 0.0, -0.9])
    assert loop_settle.window_change(errors) == pytest.approx(2.0)
    assert loop_settle.window_change([-value for value in errors]) == pytest.approx(2.0)
    assert loop_settle.window_change(errors, pairs=1) == pytest.approx(1.5)


def test_window_change_sees_the_peak_of_a_broad_lobe():
    # Across a lobe's peak two windows agree within 1 ps, three do not
    cycles = np.arange(50, 84)
    errors = -33.2 + 0.0093 * (cycles - 68.0) ** 2
    assert loop_settle.window_change(errors[:24], pairs=1) < 1.0
    assert loop_settle.window_change(errors[:24]) > 1.0
    assert loop_settle.window_change(errors) > 1.0


def test_window_change_needs_three_windows_and_finite_errors():
    with pytest.raises(loop_settle.SettleError):
        loop_settle.window_change([1.0] * 23)
    with pytest.raises(loop_settle.SettleError):
        loop_settle.window_change([1.0] * 23 + [float("nan")])


def settled_case(last_three):
    errors = [120.0, 90.0, 60.0, 40.0, 25.0, 15.0, 8.0, 4.0, 0.0] + list(last_three)
    close = 20e-9
    return errors, close, close + (len(errors) - 1) * loop_settle.REF_PERIOD, len(errors) - 1


def test_settled_figures_known_run(tmp_path):
    errors, close, stop, cycles = settled_case([-5.4, -4.9, -4.6, -4.2, -3.8, -3.6, -3.3, -3.0]
                                               + [-6, -5, -5, -4.5, -4, -4, -3.5, -3]
                                               + [-5.5, -4.5, -4.5, -4, -3.5, -3.5, -3, -2.5])
    write_run(tmp_path / "loop.dat", errors, close, stop + loop_settle.REF_PERIOD / 2)
    result, _, errors_ps = loop_settle.settled_figures(tmp_path / "loop.dat", close, cycles)
    print(result)
    assert result["settle_cycles"] == cycles == 32
    assert result["window_change_ps"] == pytest.approx(0.6, abs=0.05)
    assert result["phase_error_ps"] == pytest.approx(5.5, abs=0.05)
    assert result["start_error_ps"] == pytest.approx(90.0, abs=0.05)


def test_settled_figures_refuse_a_moving_window_or_a_wrong_count(tmp_path):
    errors, close, stop, cycles = settled_case([-12.5, -11.5, -10.5, -9.5, -8.5, -7.5, -6.5, -5.5]
                                               + [-12, -11, -10, -9, -8, -7, -6, -5]
                                               + [-10, -9, -8, -7, -6, -5, -4, -3])
    write_run(tmp_path / "loop.dat", errors, close, stop + loop_settle.REF_PERIOD / 2)
    with pytest.raises(measure.MeasureError):
        loop_settle.settled_figures(tmp_path / "loop.dat", close, cycles)
    errors, close, stop, cycles = settled_case([-3.5] * 24)
    write_run(tmp_path / "flat.dat", errors, close, stop + loop_settle.REF_PERIOD / 2)
    loop_settle.settled_figures(tmp_path / "flat.dat", close, cycles)
    with pytest.raises(measure.MeasureError):
        loop_settle.settled_figures(tmp_path / "flat.dat", close, cycles + 1)


def test_run_report_reads_the_cycles_and_refuses_an_unsettled_run():
    log = "cycle = 1.4400000e+02\nsettled = 1.000000e+00\nmoved = 8.2e-13\n"
    assert loop_settle.run_report(log) == 144
    with pytest.raises(loop_settle.SettleError):
        loop_settle.run_report(log.replace("settled = 1.000000e+00", "settled = 0.000000e+00"))
    with pytest.raises(loop_settle.SettleError):
        loop_settle.run_report("cycle = 144\n")
    with pytest.raises(loop_settle.SettleError):
        loop_settle.run_report("cycle = many\nsettled = 1\n")


def test_settling_run_refuses_a_trim_outside_the_code():
    with pytest.raises(loop_settle.SettleError):
        loop_settle.settling_run("unused", 4, [(0.59, 9.996e9), (0.61, 10.004e9)], 4)
