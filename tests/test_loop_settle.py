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
    result = subprocess.run([sys.executable, script, str(tmp_path), "--band", "4", "--vpre", "0.55",
                             "--point", "0.45", "9.8e9"], capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")})
    print(result.stdout, result.stderr)
    assert result.returncode != 0
