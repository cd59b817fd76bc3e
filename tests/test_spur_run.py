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

POINTS = [(0.45, 9.9e9), (0.65, 10.15e9)]
KVCO = 1.25e9


def stub(monkeypatch, tmp_path, worst_ps, amplitude=200e-6):
    def find_preset(folder, band):
        return band, 0.53, POINTS

    def settling_run(folder, band, points, vpre, cycles):
        folder.mkdir(parents=True, exist_ok=True)
        t = np.arange(0, 40e-9, 2e-12)
        tune = 0.53 + amplitude * np.sin(2 * np.pi * 312.5e6 * t)
        flat = np.full_like(t, 1.2)
        with open(folder / "loop.dat", "w") as handle:
            handle.write(" ".join(f"time {name}" for name in loop_settle.VECTORS) + "\n")
            for row in zip(t, flat, flat, tune, flat, flat):
                handle.write(" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) + "\n")
        return {"phase_error_ps": worst_ps, "static_offset_ps": -3.0, "vtune_final_v": 0.53}

    monkeypatch.setattr(loop_settle, "find_preset", find_preset)
    monkeypatch.setattr(loop_settle, "settling_run", settling_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def test_locked_run_prints_the_spur(monkeypatch, tmp_path, capsys):
    stub(monkeypatch, tmp_path, worst_ps=8.0)
    assert spur_run.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    print(printed)
    expected = 20 * np.log10(KVCO * 200e-6 / (2 * 312.5e6))
    assert float(printed["ref_spur_dbc"]) == pytest.approx(expected, abs=0.1)
    assert float(printed["ripple_uv"]) == pytest.approx(200.0, rel=0.01)
    assert float(printed["kvco_mhz_v"]) == pytest.approx(1250.0, abs=0.1)


def test_unlocked_run_prints_no_spur(monkeypatch, tmp_path, capsys):
    stub(monkeypatch, tmp_path, worst_ps=35.0)
    assert spur_run.main() != 0
    assert "ref_spur_dbc" not in capsys.readouterr().out


def test_unknown_corner_fails(monkeypatch, tmp_path):
    stub(monkeypatch, tmp_path, worst_ps=8.0)
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    assert spur_run.main() != 0
