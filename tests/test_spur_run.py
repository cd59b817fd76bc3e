"""Spur bench driver tests, with the simulations stubbed"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import loop_settle  # noqa: E402
import spur_run  # noqa: E402

FREF = 312.5e6
VDD = 1.2
GAINS = {0.35: 1.4e9, 0.55: 1.2e9, 0.75: 0.6e9}


def square(t, edges_at, sharpness=28.0):
    """Clock that rises exactly at edges_at(0) + k / FREF."""
    return VDD / 2 * (1 + np.tanh(sharpness * np.sin(2 * np.pi * FREF * (t - edges_at))))


def stub(monkeypatch, tmp_path, ripples, error_ps=2.0, drift_ps=0.0):
    """Calibration, vtune load and lock run replaced by waveforms with known ripple and phase error."""
    def calibrate(folder, band, levels):
        point = round(sum(levels) / 2, 2)
        return [(level, 10e9 + GAINS[point] * (level - point)) for level in levels]

    def varactor_load(folder, band, vtune):
        freq = np.logspace(6, 9, 61)
        return freq, np.zeros_like(freq), 2 * np.pi * freq * 0.5e-12

    def settle_deck(values, options=""):
        return values

    def simulate(folder, name, values, data_name):
        folder.mkdir(parents=True, exist_ok=True)
        point = float(values["vpre"])
        close, stop = loop_settle.run_timing(10e9, int(values["cycles"]), lead=0.0)
        t = np.arange(0, stop + 2e-9, 2e-12)
        first = close - 1 / FREF / 2
        error = (error_ps + drift_ps * (t - close) / (stop - close)) * 1e-12
        ref = square(t, first)
        fb = square(t, first + error)
        tune = point + ripples[point] * np.sin(2 * np.pi * FREF * t)
        flat = np.full_like(t, VDD)
        with open(folder / data_name, "w") as handle:
            handle.write(" ".join(f"time {name}" for name in loop_settle.VECTORS) + "\n")
            for row in zip(t, ref, fb, tune, flat, flat):
                handle.write(" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) + "\n")

    monkeypatch.setattr(loop_settle, "calibrate", calibrate)
    monkeypatch.setattr(loop_settle, "varactor_load", varactor_load)
    monkeypatch.setattr(loop_settle, "settle_deck", settle_deck)
    monkeypatch.setattr(loop_settle, "simulate", simulate)
    monkeypatch.setattr(spur_run, "CYCLES", 24)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def expected(point, amplitude):
    return 20 * np.log10(GAINS[point] * amplitude / (2 * FREF))


@pytest.mark.parametrize("ripples, worst", [({0.35: 100e-6, 0.55: 40e-6, 0.75: 40e-6}, 0.35),
                                            ({0.35: 20e-6, 0.55: 40e-6, 0.75: 400e-6}, 0.75)])
def test_each_lock_point_and_the_worst_are_printed(monkeypatch, tmp_path, capsys, ripples, worst):
    print(f"spur_run: ripples {ripples}, worst at {worst} V")
    stub(monkeypatch, tmp_path, ripples)
    assert spur_run.main() == 0
    figures = printed(capsys)
    print(figures)
    for point, amplitude in ripples.items():
        name = spur_run.point_name(point)
        assert float(figures[f"spur_{name}_dbc"]) == pytest.approx(expected(point, amplitude), abs=0.1)
        assert float(figures[f"kvco_{name}_mhz_v"]) == pytest.approx(GAINS[point] / 1e6, rel=1e-3)
        assert float(figures[f"phase_error_{name}_ps"]) == pytest.approx(2.0, abs=0.1)
    assert float(figures["worst_vcp_v"]) == worst
    assert float(figures["ref_spur_dbc"]) == pytest.approx(expected(worst, ripples[worst]), abs=0.1)


def test_unlocked_run_prints_no_spur(monkeypatch, tmp_path, capsys):
    stub(monkeypatch, tmp_path, {0.35: 1e-4, 0.55: 1e-4, 0.75: 1e-4}, error_ps=35.0)
    assert spur_run.main() != 0
    assert "ref_spur_dbc" not in capsys.readouterr().out


def test_drifting_phase_error_prints_no_spur(monkeypatch, tmp_path, capsys):
    print("spur_run: phase error moving 12 ps over the closed cycles")
    stub(monkeypatch, tmp_path, {0.35: 1e-4, 0.55: 1e-4, 0.75: 1e-4}, drift_ps=12.0)
    assert spur_run.main() != 0
    assert "ref_spur_dbc" not in capsys.readouterr().out


def test_missing_run_data_fails(monkeypatch, tmp_path, capsys):
    stub(monkeypatch, tmp_path, {0.35: 1e-4, 0.55: 1e-4, 0.75: 1e-4})
    monkeypatch.setattr(loop_settle, "simulate", lambda folder, name, values, data_name: None)
    assert spur_run.main() != 0
    assert "ref_spur_dbc" not in capsys.readouterr().out


def test_unknown_corner_fails(monkeypatch, tmp_path):
    stub(monkeypatch, tmp_path, {0.35: 1e-4, 0.55: 1e-4, 0.75: 1e-4})
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    assert spur_run.main() != 0
