"""QVCO run measurement tests"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import qvco_post  # noqa: E402
from qvco_post import MeasureError  # noqa: E402


def tank_waves(freq=10e9, amplitude=0.4, q_lag=0.25, stop=6e-9, step=1e-12, tail=5e-3):
    """Tank voltages around 2 V with Q lagging I by q_lag of a period."""
    time = np.arange(0, stop, step)
    phase = 2 * math.pi * freq * time
    lag = 2 * math.pi * q_lag
    return {
        "time": time,
        "ti_p": 2 + amplitude * np.sin(phase),
        "ti_n": 2 - amplitude * np.sin(phase),
        "tq_p": 2 + amplitude * np.sin(phase - lag),
        "tq_n": 2 - amplitude * np.sin(phase - lag),
        "tail": np.full_like(time, tail),
        "amp_low": np.full_like(time, 1.2),
        "amp_high": np.zeros_like(time),
    }


def write_waves(path, waves):
    columns = [waves["time"]] + [waves[name] for name in qvco_post.WAVES]
    with open(path, "w") as handle:
        handle.write("time " + " ".join(qvco_post.WAVES) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_window_known_answer():
    print("window: 10 GHz, 0.4 V a side, Q a quarter period behind")
    figures = qvco_post.window(tank_waves(), 2e-9, 5e-9)
    assert figures["freq_ghz"] == pytest.approx(10.0, abs=1e-4)
    assert figures["amplitude_v"] == pytest.approx(0.4, abs=1e-3)
    assert figures["amplitude_i_v"] == pytest.approx(0.4, abs=1e-3)
    assert figures["tail_ma"] == pytest.approx(5.0)
    assert figures["lag"] == pytest.approx(0.25, abs=1e-3)
    assert figures["amp_low_v"] == pytest.approx(1.2)


def test_window_q_leading():
    print("window: Q a quarter period ahead reads a lag of three quarters")
    figures = qvco_post.window(tank_waves(freq=9.5e9, amplitude=0.2, q_lag=0.75), 2e-9, 5e-9)
    assert figures["freq_ghz"] == pytest.approx(9.5, abs=1e-4)
    assert figures["amplitude_v"] == pytest.approx(0.2, abs=1e-3)
    assert figures["lag"] == pytest.approx(0.75, abs=1e-3)
    assert qvco_post.i_leads(figures["lag"])[0] is False
    ok, error = qvco_post.i_leads(0.25 + 10 / 360)
    assert ok and error == pytest.approx(10.0)


def test_window_unequal_sides():
    print("window: I at 0.3 V and Q at 0.5 V a side average to 0.4 V")
    waves = tank_waves(amplitude=0.3)
    waves["tq_p"] = 2 + (waves["tq_p"] - 2) * 0.5 / 0.3
    waves["tq_n"] = 2 + (waves["tq_n"] - 2) * 0.5 / 0.3
    figures = qvco_post.window(waves, 2e-9, 5e-9)
    assert figures["amplitude_i_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["amplitude_q_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["amplitude_v"] == pytest.approx(0.4, abs=1e-3)


def test_window_fails_without_oscillation():
    print("window: a stopped tank and a window outside the run fail")
    waves = tank_waves()
    for node in ("ti_p", "ti_n", "tq_p", "tq_n"):
        waves[node] = np.full_like(waves["time"], 2.0)
    with pytest.raises(MeasureError):
        qvco_post.window(waves, 2e-9, 5e-9)
    with pytest.raises(MeasureError):
        qvco_post.window(tank_waves(), 4e-9, 8e-9)
    quiet_q = tank_waves()
    quiet_q["tq_p"] = np.full_like(quiet_q["time"], 2.0)
    quiet_q["tq_n"] = np.full_like(quiet_q["time"], 2.0)
    with pytest.raises(MeasureError):
        qvco_post.window(quiet_q, 2e-9, 5e-9)


def test_settled_both_orders():
    print("settled: a 12 MHz, 3 % or 0.02 period move is caught whichever window is larger")
    steady = {"freq_ghz": 10.0, "amplitude_v": 0.45, "amp_low_v": 1.2, "amp_high_v": 0.0, "lag": 0.25}
    assert qvco_post.settled(steady, dict(steady, freq_ghz=10.008, amplitude_v=0.455, lag=0.258)) == []
    moved = dict(steady, freq_ghz=10.012)
    assert len(qvco_post.settled(steady, moved)) == 1
    assert len(qvco_post.settled(moved, steady)) == 1
    assert qvco_post.settled(steady, moved, frequency=False) == []
    shrunk = dict(steady, amplitude_v=0.435)
    assert len(qvco_post.settled(steady, shrunk)) == 1
    assert len(qvco_post.settled(shrunk, steady)) == 1
    assert len(qvco_post.settled(shrunk, steady, frequency=False)) == 1
    assert qvco_post.settled(shrunk, steady, amplitude=False) == []
    flipped = dict(steady, amp_low_v=0.3)
    assert len(qvco_post.settled(steady, flipped, flags=True)) == 1
    assert len(qvco_post.settled(flipped, steady, flags=True)) == 1
    assert qvco_post.settled(flipped, steady) == []
    turned = dict(steady, lag=0.27)
    assert qvco_post.settled(steady, turned) == []
    assert len(qvco_post.settled(steady, turned, lag=True)) == 1
    assert len(qvco_post.settled(turned, steady, lag=True)) == 1
    with pytest.raises(KeyError):
        qvco_post.settled({"freq_ghz": 10.0}, steady)


def test_read_waves(tmp_path):
    print("read_waves: a written file reads back, garbled and missing files fail")
    path = tmp_path / "waves.dat"
    write_waves(path, tank_waves(stop=1e-9))
    waves = qvco_post.read_waves(path)
    assert waves["ti_p"][25] == pytest.approx(2.4, abs=1e-6)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        qvco_post.read_waves(path)
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(MeasureError):
        qvco_post.read_waves(path)
    with pytest.raises(MeasureError):
        qvco_post.read_waves(tmp_path / "absent.dat")


def test_read_probes(tmp_path):
    print("read_probes: every expected probe once, garbled, doubled and missing fail")
    path = tmp_path / "run.log"
    text = ("ngspice noise\nqvco_probe vce xq1 = 1.85\nqvco_probe lv xs0:dg = 1.2e+00\n"
            "qvco_probe thermal xq1 = 9.5\n")
    path.write_text(text)
    expected = {("vce", "xq1"), ("lv", "xs0:dg"), ("thermal", "xq1")}
    probes = qvco_post.read_probes(path, expected)
    assert probes == {("vce", "xq1"): 1.85, ("lv", "xs0:dg"): 1.2, ("thermal", "xq1"): 9.5}
    with pytest.raises(MeasureError):
        qvco_post.read_probes(path, expected | {("vbc", "xq1")})
    path.write_text(text + "qvco_probe vce xq1 = 1.9\n")
    with pytest.raises(MeasureError):
        qvco_post.read_probes(path, expected)
    path.write_text(text.replace("1.85", "1.8.5"))
    with pytest.raises(MeasureError):
        qvco_post.read_probes(path, expected)
    path.write_text(text.replace("1.85", "nan"))
    with pytest.raises(MeasureError):
        qvco_post.read_probes(path, expected)
    with pytest.raises(MeasureError):
        qvco_post.read_probes(tmp_path / "absent.log", expected)


def test_calibrated_code():
    print("calibrated_code: the lowest passing code, none, and a non-monotonic sweep")
    amplitudes = {code: 0.3 + 0.04 * code for code in range(8)}
    assert qvco_post.calibrated_code(amplitudes, lambda value: value >= 0.45) == 4
    assert qvco_post.calibrated_code({3: 0.42, 5: 0.5, 4: 0.46}, lambda value: value >= 0.45) == 4
    assert qvco_post.calibrated_code({6: 0.3, 7: 0.35}, lambda value: value >= 0.45) is None
    with pytest.raises(MeasureError):
        qvco_post.calibrated_code({2: 0.5, 3: 0.4}, lambda value: value >= 0.45)


def test_tuning_figures():
    print("tuning_figures: 200 MHz steps at 600 MHz/V, band 3 10 MHz high, overlap 42.9 %")
    points = {}
    for band in range(8):
        for vtune in (0.3, 0.55, 0.8):
            points[(band, vtune)] = 9.5 + 0.2 * band + 0.6 * (vtune - 0.55) + (0.01 if band == 3 else 0)
    fmin, fmax, overlap, kvco = qvco_post.tuning_figures(points)
    assert fmin == pytest.approx(9.35)
    assert fmax == pytest.approx(11.05)
    assert kvco[5] == pytest.approx(600.0)
    assert overlap == pytest.approx(100 * 0.09 / 0.21)
    del points[(2, 0.8)]
    del points[(2, 0.55)]
    with pytest.raises(MeasureError):
        qvco_post.tuning_figures(points)


def test_worst():
    print("worst: max and min in both orders, none and nan fail")
    assert qvco_post.worst([1.1, 1.3], max, "x") == 1.3
    assert qvco_post.worst([1.3, 1.1], max, "x") == 1.3
    assert qvco_post.worst([-3.0, 2.0], lambda values: max(values, key=abs), "x") == -3.0
    assert qvco_post.worst([2.0, -3.0], lambda values: max(values, key=abs), "x") == -3.0
    with pytest.raises(MeasureError):
        qvco_post.worst([], max, "x")
    with pytest.raises(MeasureError):
        qvco_post.worst([1.0, float("nan")], max, "x")
