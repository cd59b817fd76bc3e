"""Spur bench driver tests, with the simulations stubbed"""

import os
import re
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


def table(mid_hz=10e9, slope_hz=1.2e9):
    """Oscillator readings with GAINS as the secants around the lock points."""
    frequencies = {0.55: mid_hz, 0.35: mid_hz - 0.2 * slope_hz, 0.75: mid_hz + 0.2 * slope_hz}
    for point, gain in GAINS.items():
        frequencies[round(point - 0.05, 2)] = frequencies[point] - 0.05 * gain
        frequencies[round(point + 0.05, 2)] = frequencies[point] + 0.05 * gain
    return frequencies


def stub(monkeypatch, tmp_path, ripples, error_ps=2.0, drift_ps=0.0, frequencies=None):
    """Oscillator reading, vtune load and lock run replaced by waveforms with known ripple and phase error."""
    decks = {}

    def read_oscillator(folder, band):
        return dict(frequencies or table())

    def varactor_load(folder, band, vtune):
        freq = np.logspace(6, 9, 61)
        return freq, np.zeros_like(freq), 2 * np.pi * freq * 0.5e-12

    def settle_deck(values, options=""):
        return (f"* vpre={values['vpre']} cycles={values['cycles']}\n"
                f".param trim0={values['trim0']} trim1={values['trim1']}\n")

    def simulate(folder, name, deck, data_name):
        folder.mkdir(parents=True, exist_ok=True)
        fields = dict(word.split("=") for word in deck.splitlines()[0].split()[1:])
        point = float(fields["vpre"])
        decks[point] = deck
        close, stop = loop_settle.run_timing(10e9, int(fields["cycles"]), lead=0.0)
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

    monkeypatch.setattr(spur_run, "read_oscillator", read_oscillator)
    monkeypatch.setattr(loop_settle, "varactor_load", varactor_load)
    monkeypatch.setattr(loop_settle, "settle_deck", settle_deck)
    monkeypatch.setattr(loop_settle, "simulate", simulate)
    monkeypatch.setattr(spur_run, "CYCLES", 24)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return decks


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
    monkeypatch.setattr(loop_settle, "simulate", lambda folder, name, deck, data_name: None)
    assert spur_run.main() != 0
    assert "ref_spur_dbc" not in capsys.readouterr().out


def test_unknown_corner_fails(monkeypatch, tmp_path):
    stub(monkeypatch, tmp_path, {0.35: 1e-4, 0.55: 1e-4, 0.75: 1e-4})
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    assert spur_run.main() != 0


class FakeBench:
    """Oscillator bench whose runs end at frequencies_hz[try] and drift by drifts_hz[try] over the
    last two 2 ns windows."""

    def __init__(self, drifts_hz, frequencies_hz=(10e9,)):
        self.drifts_hz = list(drifts_hz)
        self.frequencies_hz = list(frequencies_hz)
        self.started = []

    def simulate(self, point, thermal, label):
        self.started.append(dict(thermal))
        tries = len(self.started)
        drift = self.drifts_hz[min(tries, len(self.drifts_hz)) - 1]
        final = self.frequencies_hz[min(tries, len(self.frequencies_hz)) - 1]
        t = np.arange(0, 8e-9 + 1e-13, 2e-12)
        f = final - drift * np.clip((7e-9 - t) / 2e-9, 0, 1)
        phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))))
        side = 0.25 * np.sin(phase)
        quadrature = 0.25 * np.sin(phase - np.pi / 2)
        waves = {"time": t, "ti_p": side, "ti_n": -side, "tq_p": quadrature, "tq_n": -quadrature,
                 "tail": np.full_like(t, 6e-3), "amp_low": np.full_like(t, 1.2), "amp_high": np.zeros_like(t)}
        return waves, {("thermal", "xq"): 7.0 + tries}


POINT = spur_run.qvco_run.Point(4, 0.55, 3)


def test_level_reruns_from_its_end_temperatures():
    bench = FakeBench([30e6, 2e6])
    frequency, thermal = spur_run.settled_frequency(bench, POINT, {"xq": 7.0})
    print(f"spur_run: settled on try {len(bench.started)} at {frequency / 1e9:.5f} GHz")
    assert [start["xq"] for start in bench.started] == [7.0, 8.0]
    assert thermal == {"xq": 9.0}
    assert frequency == pytest.approx(10e9, abs=0.5e6)


def test_mid_repeats_until_two_runs_agree():
    print("spur_run: self-heating moves the end frequency by 20, 6 and 0.4 MHz")
    bench = FakeBench([2e6], [10.02e9, 10.026e9, 10.0264e9])
    frequency, _ = spur_run.settled_frequency(bench, POINT, {"xq": 7.0}, tries=4, repeat=True)
    assert len(bench.started) == 3
    assert frequency == pytest.approx(10.0264e9, abs=0.5e6)
    moving = FakeBench([2e6], [10.00e9, 10.01e9, 10.02e9, 10.03e9])
    with pytest.raises(spur_run.SpurError, match="not settled after 4 runs"):
        spur_run.settled_frequency(moving, POINT, {"xq": 7.0}, tries=4, repeat=True)


def test_level_fails_when_it_keeps_moving():
    bench = FakeBench([30e6])
    with pytest.raises(spur_run.SpurError, match="not settled after 2 runs"):
        spur_run.settled_frequency(bench, POINT, {"xq": 7.0})


def test_level_fails_on_a_missing_probe():
    bench = FakeBench([0.0])
    with pytest.raises(spur_run.SpurError, match="oscillator run"):
        spur_run.settled_frequency(bench, POINT, {"xt": 2.0})


def test_local_gain_and_its_sign():
    frequencies = table()
    assert spur_run.local_gain(frequencies, 0.35) == pytest.approx(1.4e9, rel=1e-6)
    assert spur_run.local_gain(frequencies, 0.75) == pytest.approx(0.6e9, rel=1e-6)
    swapped = dict(frequencies)
    swapped[0.70], swapped[0.80] = frequencies[0.80], frequencies[0.70]
    with pytest.raises(loop_settle.SettleError):
        spur_run.local_gain(swapped, 0.75)
    del swapped[0.80]
    with pytest.raises(spur_run.SpurError):
        spur_run.local_gain(swapped, 0.75)


@pytest.mark.parametrize("mid_hz, slope_hz, trim, reach", [
    (10e9 - 1e6, 1.52e9, 0, 0.75),
    (10e9 + 20e6, 1.52e9, 0, 0.35),
    (10e9 - 1e6, 0.55e9, 3, 0.75),
    (10e9 + 20e6, 1.2e9, 1, 0.35),
])
def test_pump_trim_by_the_rule(mid_hz, slope_hz, trim, reach):
    print(f"spur_run: mid {mid_hz / 1e9:.4f} GHz, {slope_hz / 1e9:.2f} GHz/V over the window, trim {trim}")
    frequencies = table(mid_hz, slope_hz)
    result = spur_run.pump_trim(frequencies)
    assert result["trim"] == trim
    assert result["reach_vtune_v"] == reach
    # the mid count is twice a 20-cycle count
    assert result["count_mid"] == 2 * int(mid_hz * 0.64e-7)
    assert result["count_end"] == int(frequencies[reach] * 1.28e-7)
    del frequencies[reach]
    with pytest.raises(spur_run.SpurError, match="reach level"):
        spur_run.pump_trim(frequencies)


@pytest.mark.parametrize("slope_hz, trim", [(0.55e9, 3), (1.2e9, 1)])
def test_trim_is_driven_and_printed(monkeypatch, tmp_path, capsys, slope_hz, trim):
    decks = stub(monkeypatch, tmp_path, {0.35: 1e-4, 0.55: 1e-4, 0.75: 1e-4},
                 frequencies=table(10e9 - 1e6, slope_hz))
    assert spur_run.main() == 0
    figures = printed(capsys)
    assert int(figures["trim"]) == trim
    assert float(figures["reach_vtune_v"]) == 0.75
    assert sorted(decks) == [0.35, 0.55, 0.75]
    for point, deck in decks.items():
        for bit in range(2):
            assert re.search(rf"(?m)^\.param\b.*\btrim{bit}={(trim >> bit) & 1}\b", deck), point
