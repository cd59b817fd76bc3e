"""Noise budget tests"""

import json
import math
import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import noise_budget  # noqa: E402

CASES = os.path.join(HERE, "cases")
PARAMS = os.path.join(CASES, "noise_params.json")


# Integration of known spectra

def test_flat_spectrum_jitter():
    f = noise_budget.band_grid()
    level = 1e-12
    carrier = 10e9
    expected = math.sqrt(level * (100e6 - 100e3)) / (2 * math.pi * carrier)
    result = noise_budget.jitter_seconds(f, np.full(f.size, level), carrier)
    print(f"flat: {result * 1e15:.3f} fs against {expected * 1e15:.3f} fs")
    assert result == pytest.approx(expected, rel=1e-3)


def test_inverse_square_spectrum_jitter():
    # S = K / f^2 integrates to K (1/a - 1/b)
    f = noise_budget.band_grid()
    constant = 1e3
    carrier = 10e9
    expected = math.sqrt(constant * (1 / 100e3 - 1 / 100e6)) / (2 * math.pi * carrier)
    result = noise_budget.jitter_seconds(f, constant / f ** 2, carrier)
    print(f"1/f^2: {result * 1e15:.3f} fs against {expected * 1e15:.3f} fs")
    assert result == pytest.approx(expected, rel=5e-3)


def test_reference_alone_gives_its_textbook_jitter():
    # -140 dBc/Hz flat times N^2 over the band, with the loop's gain taken as one
    f = noise_budget.band_grid()
    density = 2 * 10 ** (-140 / 10) * 32 ** 2 * np.ones(f.size)
    expected = math.sqrt(2e-14 * 1024 * (100e6 - 100e3)) / (2 * math.pi * 10e9)
    assert noise_budget.jitter_seconds(f, density, 10e9) == pytest.approx(expected, rel=1e-3)


def test_integration_rejects_bad_input():
    f = noise_budget.band_grid(11)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.integrate(f, np.full(10, 1.0))
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.integrate(f[::-1], np.ones(11))
    bad = np.ones(11)
    bad[3] = np.nan
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.integrate(f, bad)


# Phase noise from the ISF

def test_stationary_phase_noise_matches_rms_form():
    # With a flat density the harmonic sum equals Gamma_rms^2 S / (2 dw^2)
    phase = np.arange(256) / 256
    isf = 3e12 * np.cos(2 * np.pi * phase) + 1e12 * np.sin(6 * np.pi * phase)
    density = 1e-22
    offset = 1e6
    expected = np.mean(isf ** 2) * density / (2 * (2 * np.pi * offset) ** 2)
    result = noise_budget.stationary_phase_noise(isf, [density] * 4, offset)
    assert result == pytest.approx(expected, rel=1e-9)

    # Only the first harmonic sees a density at the carrier
    first = noise_budget.stationary_phase_noise(isf, [0, density, 0, 0], offset)
    assert first == pytest.approx((3e12) ** 2 / 2 * density / (2 * (2 * np.pi * offset) ** 2), rel=1e-9)


def test_cyclostationary_noise_follows_the_bias():
    # A source on only while the ISF is small gives less noise than one on while it is large
    phase = np.arange(256) / 256
    isf = 2e12 * np.sin(2 * np.pi * phase)
    on_at_peak = np.where(np.abs(np.sin(2 * np.pi * phase)) > 0.7, 1e-21, 0.0)
    on_at_zero = np.where(np.abs(np.sin(2 * np.pi * phase)) < 0.7, 1e-21, 0.0)
    large = noise_budget.cyclostationary_phase_noise(isf, on_at_peak, 1e6)
    small = noise_budget.cyclostationary_phase_noise(isf, on_at_zero, 1e6)
    assert large > 4 * small

    # A constant density gives the stationary answer
    flat = noise_budget.cyclostationary_phase_noise(isf, np.full(256, 1e-21), 1e6)
    assert flat == pytest.approx(np.mean(isf ** 2) * 1e-21 / (2 * (2 * np.pi * 1e6) ** 2))


def synthetic_kicks(shift_of_phase, frequency=10e9, step=0.5e-12, large_gain=1.0):
    """Sinusoid whose phase steps at each kick of the real schedule by shift_of_phase(phase) per
    small-kick charge, scaled with the kick's charge (and by large_gain on the large kicks)."""
    period = 1 / frequency
    kicks = noise_budget.kick_schedule(period)
    t = np.arange(0, kicks[-1][0] + 5 * period, step)
    phase = 2 * np.pi * frequency * t
    advanced = 0.0
    for centre, charge in kicks:
        at = (centre * frequency + advanced / (2 * np.pi)) % 1.0
        size = charge / noise_budget.KICK_CHARGE
        gain = large_gain if size > 1.01 else 1.0
        shift = shift_of_phase(at) * size * gain
        phase = phase + np.where(t > centre, shift, 0.0)
        advanced += shift
    return t, np.sin(phase), kicks


def test_isf_sign_and_size_of_a_known_kick():
    # A phase advance of 0.02 rad on every kick reads +0.02 rad over the charge
    t, v, kicks = synthetic_kicks(lambda at: 0.02)
    table = noise_budget.isf_from_kicks(t, v, kicks)
    print("read shifts in rad for a small kick:", np.round(table[:, 1] * noise_budget.KICK_CHARGE, 5))
    assert np.allclose(table[:, 1] * noise_budget.KICK_CHARGE, 0.02, rtol=0.02)
    assert np.allclose(table[:, 2], 1e-10, rtol=1e-3)

    # A retarding kick reads negative
    t, v, kicks = synthetic_kicks(lambda at: -0.01)
    table = noise_budget.isf_from_kicks(t, v, kicks)
    assert np.allclose(table[:, 1] * noise_budget.KICK_CHARGE, -0.01, rtol=0.02)


def test_isf_phase_dependence_is_recovered():
    # A shift following sin(2 pi phase) is fitted back with its size and sign, phase 0 being
    # the rising zero crossing of the waveform
    t, v, kicks = synthetic_kicks(lambda at: 0.01 * math.cos(2 * math.pi * at))
    table = noise_budget.isf_from_kicks(t, v, kicks)
    phases = table[:, 0]
    expected = 0.01 * np.cos(2 * np.pi * phases) / noise_budget.KICK_CHARGE
    assert np.allclose(table[:, 1], expected, atol=0.02 * 0.01 / noise_budget.KICK_CHARGE)
    coefficients = noise_budget.fourier_fit(phases, table[:, 1], harmonics=2)
    assert coefficients[1] == pytest.approx(0.01 / noise_budget.KICK_CHARGE, rel=0.03)
    assert abs(coefficients[2]) < 0.05 * 0.01 / noise_budget.KICK_CHARGE


def synthetic_data(t, v):
    return {"tank": (t, v), "v(xosc.ti_p)": (t, v / 2)}


def test_linearity_check_reads_the_size_ratio():
    # Linear kicks read one and keep their size
    shape = lambda at: 0.01 * math.cos(2 * math.pi * at)  # noqa: E731
    t, v, kicks = synthetic_kicks(shape)
    result = noise_budget.analyse_isf(kicks, synthetic_data(t, v))
    assert result["linearity"] == pytest.approx(1.0, abs=0.03)
    assert result["coefficients"][1] == pytest.approx(0.01 / noise_budget.KICK_CHARGE, rel=0.03)

    # Large kicks that read 0.85 of the small ones per charge put the zero-charge ISF at 1.15 times
    # the small kicks' reading
    t, v, kicks = synthetic_kicks(shape, large_gain=0.85)
    result = noise_budget.analyse_isf(kicks, synthetic_data(t, v))
    assert result["linearity"] == pytest.approx(0.85, abs=0.03)
    assert result["coefficients"][1] == pytest.approx(1.15 * 0.01 / noise_budget.KICK_CHARGE, rel=0.04)

    # Large kicks that read twice the small ones are refused
    t, v, kicks = synthetic_kicks(shape, large_gain=2.0)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.analyse_isf(kicks, synthetic_data(t, v))


def test_isf_needs_crossings():
    t = np.linspace(0, 5e-9, 1000)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.isf_from_kicks(t, np.ones(t.size), [(4e-9, noise_budget.KICK_CHARGE)])


def test_kick_source_carries_its_charge():
    kicks = [(4e-9, 3e-15), (4.5e-9, 6e-15)]
    text = noise_budget.kick_source(kicks)
    points = text.split("pwl(")[1].replace(")", " ").replace("+", " ")
    numbers = [float(word) for word in points.split()]
    t, i = np.array(numbers[0::2]), np.array(numbers[1::2])
    charge = np.sum((i[1:] + i[:-1]) / 2 * np.diff(t))
    assert charge == pytest.approx(9e-15, rel=1e-6)


def test_crossings_directions():
    t = np.linspace(0, 1e-9, 20001)
    v = np.sin(2 * np.pi * 10e9 * t)
    rise = noise_budget.crossings(t, v, True)
    fall = noise_budget.crossings(t, v, False)
    assert rise[0] == pytest.approx(1e-10, abs=1e-15)
    assert fall[0] == pytest.approx(0.5e-10, abs=1e-15)


# Parameters and lock point

def test_params_case_reads():
    params = noise_budget.load_params(PARAMS)
    assert params["icp"] == pytest.approx(440e-6)
    point = noise_budget.lock_point(params)
    assert point["band"] == 4
    assert point["kvco"] > 0


def test_model_params_case_reads():
    # The typical params file that the real-number models read serves the budget too
    params = noise_budget.load_params(os.path.join(CASES, "model_params_tt.json"))
    point = noise_budget.lock_point(params)
    assert 0.35 <= point["vtune"] <= 0.75
    assert 0.3e9 < point["kvco"] < 3e9


def lock_params(first, second):
    params = noise_budget.load_params(PARAMS)
    freqs = np.full((8, params["vco_volts"].size), 20e9)
    freqs[first] = np.interp(params["vco_volts"], [0.3, 0.8], [9.8e9, 10.3e9])
    freqs[second] = np.interp(params["vco_volts"], [0.3, 0.8], [9.7e9, 10.2e9])
    for band in range(8):
        if band not in (first, second):
            freqs[band] = np.linspace(1e9, 2e9, params["vco_volts"].size)
    params["vco_freqs"] = freqs
    return params


def test_lock_point_picks_the_band_nearest_mid_window_in_either_order():
    # 10 GHz sits at 0.5 V in one band and 0.6 V in the other; 0.55 V is equally far, so the
    # bands are moved to 0.5 V and 0.65 V to make the choice unique
    params = lock_params(2, 5)
    params["vco_freqs"][5] = np.interp(params["vco_volts"], [0.3, 0.8], [9.65e9, 10.15e9])
    assert noise_budget.lock_point(params)["band"] == 2
    params = lock_params(5, 2)
    params["vco_freqs"][2] = np.interp(params["vco_volts"], [0.3, 0.8], [9.65e9, 10.15e9])
    assert noise_budget.lock_point(params)["band"] == 5


def test_lock_point_fails_out_of_reach():
    params = noise_budget.load_params(PARAMS)
    params["vco_freqs"] = np.tile(np.linspace(8e9, 8.5e9, params["vco_volts"].size), (8, 1))
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.lock_point(params)


@pytest.mark.parametrize("case", ["noise_params_no_pump.json", "noise_params_garbled.json", "missing.json"])
def test_bad_params_fail(case):
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.load_params(os.path.join(CASES, case))


def test_text_in_a_number_fails(tmp_path):
    params = json.load(open(PARAMS))
    params["filter"]["r1"] = "1.8k"
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.load_params(str(path))


def test_main_exits_non_zero_without_params(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["noise_budget.py", "--params", str(tmp_path / "none.json"),
                                      "--out", str(tmp_path / "out")])
    assert noise_budget.main() != 0


def test_main_exits_non_zero_when_a_deck_cannot_run(tmp_path, monkeypatch):
    # No kit header, so the first deck cannot be set up
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(sys, "argv", ["noise_budget.py", "--params", PARAMS, "--out", str(tmp_path / "out")])
    assert noise_budget.main() != 0


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_failed_simulation_is_an_error(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    deck = "broken deck\n.include header.spice\nx1 a b nokit_device\n.end\n"
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.simulate(tmp_path, "broken", deck)


# Deck output

def test_echo_records_read_and_reject():
    text = "core_noise phase=0 s_low=1e-10 s_high=2e-11\nother line\ncore_noise phase=1 s_low=3e-10 s_high=4e-11\n"
    rows = noise_budget.echo_records(text, "core_noise")
    assert [row["s_high"] for row in rows] == [2e-11, 4e-11]
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.echo_records(text, "tail_noise")
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.echo_records("core_noise phase=0 s_low= s_high=2e-11\n", "core_noise")


def test_set_params_needs_each_name_once():
    deck = "title\n.param a=1 b=2\n"
    assert ".param a=3 b=2" in noise_budget.set_params(deck, {"a": 3})
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.set_params(deck, {"c": 1})


def test_pushing_from_the_tail_step():
    # The frequency rises by 5 MHz when the step takes 0.25 mA from the core: -20 MHz/mA
    frequency = 10e9
    kicks = noise_budget.kick_schedule(1 / frequency)
    push_start = kicks[-1][0] + 1e-9
    stop = push_start + noise_budget.PUSH_SETTLE + noise_budget.PUSH_WINDOW + 0.1e-9
    t = np.arange(0, stop, 0.5e-12)
    rise = 5e6
    phase = 2 * np.pi * (frequency * t + rise * np.clip(t - push_start, 0, None))
    table = np.column_stack([np.zeros(len(kicks)), np.zeros(len(kicks)), np.full(len(kicks), 1 / frequency)])
    data = {"tank": (t, np.sin(phase))}
    result = noise_budget.pushing(table, kicks, data, push_start)
    expected = -rise / noise_budget.PUSH_CURRENT
    print(f"pushing {result / 1e9:.3f} MHz/mA against {expected / 1e9:.3f}")
    assert result == pytest.approx(expected, rel=0.02)

    # A run that ends before the window fails
    short = t < push_start + noise_budget.PUSH_SETTLE
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.pushing(table, kicks, {"tank": (t[short], np.sin(phase[short]))}, push_start)


def test_wandering_oscillator_is_refused():
    # A period that wanders by 0.5 ps from cycle to cycle leaves nothing to read the kicks against
    t, v, kicks = synthetic_kicks(lambda at: 0.01)
    steady, _ = noise_budget.period_wander(t, v, kicks)
    assert steady < 1e-15
    wander = 0.05 * np.sin(2 * np.pi * 1e9 * t)
    wandering = np.sin(2 * np.pi * 10e9 * t + wander)
    level, _ = noise_budget.period_wander(t, wandering, kicks)
    assert level > 1e-13
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.analyse_isf(kicks, synthetic_data(t, wandering))


def canned_core_run(monkeypatch, drop=None):
    lines = []
    frequencies = [1e4 * 10 ** (k / 2) for k in range(13)]
    for phase in range(noise_budget.PHASES):
        lines.append(f"core_bias phase={phase} ic={1e-3 * (phase + 1)}")
        for f in frequencies:
            if (phase, f) == drop:
                continue
            # white 1e-11 A/rtHz with an excess of 1e-10 A/rtHz below 1 MHz
            level = 1e-11 if f > 1e6 else math.sqrt(1e-22 + 1e-20)
            lines.append(f"core_noise phase={phase} f={f:.6g} s={level:.6g}")
    text = "\n".join(lines) + "\n"
    monkeypatch.setattr(noise_budget, "simulate", lambda out, name, deck, extra=None: (None, text, 1.0))


def test_core_spectra_are_split_into_white_and_low(monkeypatch):
    canned_core_run(monkeypatch)
    bias = {"t_core": 10.0, "collector": np.full(16, 2.5), "base": np.full(16, 1.8), "emitter": np.full(16, 1.0)}
    core, _ = noise_budget.run_core(None, bias)
    assert np.allclose(core["white"], 1e-22)
    assert core["low"][3, 0] == pytest.approx(1e-20)
    assert core["low"][3, -1] == 0
    assert core["current"][15] == pytest.approx(16e-3)


def test_core_run_missing_a_point_fails(monkeypatch):
    canned_core_run(monkeypatch, drop=(5, 1e6))
    bias = {"t_core": 10.0, "collector": np.full(16, 2.5), "base": np.full(16, 1.8), "emitter": np.full(16, 1.0)}
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.run_core(None, bias)
