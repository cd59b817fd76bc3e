"""Reference spur arithmetic and ripple extraction tests"""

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
import spur_post  # noqa: E402

FREF = 312.5e6
KVCO = 900e6


def uneven_time(stop=40e-9):
    # Simulator-like steps of 1 to 9 ps, fixed seed
    steps = np.random.default_rng(7).uniform(1e-12, 9e-12, int(stop / 4e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def expected_dbc(amplitude, harmonic=1):
    return 20 * math.log10(KVCO * amplitude / (2 * harmonic * FREF))


def test_sine_gives_known_level():
    t = uneven_time()
    v = 0.55 + 100e-6 * np.sin(2 * np.pi * FREF * t + 0.3)
    result = spur_post.spur_figures(t, v, KVCO)
    print("sine of 100 uV at fref:", result)
    assert result["ref_spur_dbc"] == pytest.approx(expected_dbc(100e-6), abs=0.1)
    assert result["ref_spur_dbc"] == pytest.approx(-76.83, abs=0.1)
    assert result["ripple_uv"] == pytest.approx(100.0, rel=0.01)
    assert result["spur_harmonic"] == 1
    assert result["kvco_mhz_v"] == pytest.approx(900.0)


def test_double_amplitude_adds_six_db():
    t = uneven_time()
    small = spur_post.spur_figures(t, 0.5 + 50e-6 * np.sin(2 * np.pi * FREF * t), KVCO)
    large = spur_post.spur_figures(t, 0.5 + 100e-6 * np.sin(2 * np.pi * FREF * t), KVCO)
    print("50 and 100 uV:", small["ref_spur_dbc"], large["ref_spur_dbc"])
    assert large["ref_spur_dbc"] - small["ref_spur_dbc"] == pytest.approx(6.02, abs=0.05)


def test_settling_drift_is_taken_out():
    t = uneven_time()
    v = 0.55 + 2e5 * t + 20e-6 * np.sin(2 * np.pi * FREF * t)
    result = spur_post.spur_figures(t, v, KVCO)
    print("20 uV on a 0.2 mV/ns drift:", result)
    assert result["ripple_uv"] == pytest.approx(20.0, rel=0.02)


def test_harmonic_divides_by_its_order():
    t = uneven_time()
    v = 0.55 + 100e-6 * np.sin(2 * np.pi * 2 * FREF * t)
    result = spur_post.spur_figures(t, v, KVCO)
    print("100 uV at 2 fref:", result)
    assert result["spur_harmonic"] == 2
    assert result["ref_spur_dbc"] == pytest.approx(expected_dbc(100e-6, 2), abs=0.1)
    assert result["ripple_uv"] < 1.0


@pytest.mark.parametrize("first, second, worst", [(100e-6, 30e-6, 1), (30e-6, 100e-6, 2)])
def test_worst_harmonic_in_both_orders(first, second, worst):
    t = uneven_time()
    v = 0.55 + first * np.sin(2 * np.pi * FREF * t) + second * np.cos(2 * np.pi * 2 * FREF * t)
    result = spur_post.spur_figures(t, v, KVCO)
    print(f"{first} V at fref, {second} V at 2 fref:", result)
    assert result["spur_harmonic"] == worst
    amplitude = first if worst == 1 else second
    assert result["ref_spur_dbc"] == pytest.approx(expected_dbc(amplitude, worst), abs=0.1)
    assert result["ripple_uv"] == pytest.approx(first * 1e6, rel=0.01)


def test_flat_or_short_or_bad_input_fails():
    t = uneven_time()
    with pytest.raises(measure.MeasureError):
        spur_post.spur_figures(t, np.full_like(t, 0.55), KVCO)
    with pytest.raises(measure.MeasureError):
        spur_post.spur_figures(t[t < 10e-9], 0.55 + 1e-4 * np.sin(2 * np.pi * FREF * t[t < 10e-9]), KVCO)
    v = 0.55 + 1e-4 * np.sin(2 * np.pi * FREF * t)
    with pytest.raises(measure.MeasureError):
        spur_post.spur_figures(t, v, -KVCO)
    v[100] = np.nan
    with pytest.raises(measure.MeasureError):
        spur_post.spur_figures(t, v, KVCO)


def write_wrdata(path, t, columns):
    names = spur_post.VECTORS
    with open(path, "w") as handle:
        handle.write(" ".join(f"time {name}" for name in names) + "\n")
        for index, when in enumerate(t):
            handle.write(" ".join(f"{when:.12e} {column[index]:.12e}" for column in columns) + "\n")


def run_post(path):
    script = os.path.join(ROOT, "benches", "spur_post.py")
    result = subprocess.run([sys.executable, script, str(path), "--kvco", str(KVCO)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_command_line_reads_a_run(tmp_path):
    t = uneven_time(60e-9)
    flat = np.full_like(t, 1.2)
    write_wrdata(tmp_path / "loop.dat", t, [flat, flat, 0.55 + 100e-6 * np.sin(2 * np.pi * FREF * t), flat, flat])
    result = run_post(tmp_path / "loop.dat")
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["ref_spur_dbc"]) == pytest.approx(expected_dbc(100e-6), abs=0.1)


def test_command_line_fails_on_missing_or_garbled_file(tmp_path):
    assert run_post(tmp_path / "missing.dat").returncode != 0
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(ref_pfd) time v(fb) time v(vtune) time v(vdd) time v(cp_ready)\n"
                       "1e-9 0 1e-9 0 1e-9 zero 1e-9 1.2 1e-9 1.2\n")
    assert run_post(garbled).returncode != 0
    short = tmp_path / "short.dat"
    short.write_text("time v(ref_pfd) time v(fb) time v(vtune)\n1e-9 0 1e-9 0 1e-9 0.5\n")
    assert run_post(short).returncode != 0


def test_settled_ripple_gives_the_last_window():
    t = uneven_time(60e-9)
    v = 0.55 + 100e-6 * np.sin(2 * np.pi * FREF * t)
    result = spur_post.settled_spur(t, v, KVCO)
    print("steady 100 uV over two windows:", result)
    assert result["ref_spur_dbc"] == pytest.approx(expected_dbc(100e-6), abs=0.1)
    assert result["spur_change_db"] < 0.1


def test_growing_ripple_is_not_settled():
    t = uneven_time(60e-9)
    v = 0.55 + 100e-6 * (t / 30e-9) * np.sin(2 * np.pi * FREF * t)
    print("ripple that doubles from one window to the next")
    with pytest.raises(measure.MeasureError):
        spur_post.settled_spur(t, v, KVCO)


def test_settled_spur_needs_two_windows():
    t = uneven_time(40e-9)
    with pytest.raises(measure.MeasureError):
        spur_post.settled_spur(t, 0.55 + 100e-6 * np.sin(2 * np.pi * FREF * t), KVCO)


@pytest.mark.parametrize("levels, worst", [((-70.0, -60.0, -65.0), 0.55), ((-60.0, -70.0, -75.0), 0.35),
                                           ((-75.0, -70.0, -60.0), 0.75)])
def test_worst_lock_point_in_every_order(levels, worst):
    spurs = {point: {"ref_spur_dbc": level} for point, level in zip((0.35, 0.55, 0.75), levels)}
    print("spurs:", spurs)
    assert spur_post.worst_spur(spurs) == (worst, -60.0)


def test_worst_spur_refuses_nothing_or_nan():
    with pytest.raises(measure.MeasureError):
        spur_post.worst_spur({})
    with pytest.raises(measure.MeasureError):
        spur_post.worst_spur({0.35: {"ref_spur_dbc": -70.0}, 0.55: {"ref_spur_dbc": float("nan")}})
