"""Noise budget tests"""

import json
import math
import os
import shutil
import sys

from pathlib import Path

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
    points = noise_budget.lock_points(params)
    assert set(points) == {"lowest bandwidth", "highest bandwidth"}
    for point in points.values():
        assert 0.35 <= point["vtune"] <= 0.75
        assert point["kvco"] > 0


def test_model_params_case_reads():
    # The typical params file that the real-number models read serves the budget too
    params = noise_budget.load_params(os.path.join(CASES, "model_params_tt.json"))
    points = noise_budget.lock_points(params)
    low, high = points["lowest bandwidth"], points["highest bandwidth"]
    print(f"lowest {low['bandwidth_mhz']:.2f} MHz in band {low['band']} at {low['vtune']:.3f} V, "
          f"highest {high['bandwidth_mhz']:.2f} MHz in band {high['band']} at {high['vtune']:.3f} V")
    assert low["bandwidth_mhz"] < high["bandwidth_mhz"]
    assert 0.3e9 < low["kvco"] < 3e9 and 0.3e9 < high["kvco"] < 3e9


def test_lock_points_are_the_ends_of_the_bandwidth_in_either_order():
    # The bandwidth follows the gain, so the flat part of a band gives the lowest and the steep
    # part the highest, whichever band holds them
    params = noise_budget.load_params(PARAMS)
    volts = params["raw"]["vco"]["vtune_v"]
    for steep, flat in ((2, 5), (5, 2)):
        table = [list(np.linspace(1e9 + band * 1e8, 1.5e9 + band * 1e8, len(volts))) for band in range(8)]
        table[steep] = list(np.interp(volts, [0.3, 0.55, 0.8], [9.4e9, 10.2e9, 10.45e9]))
        table[flat] = list(np.interp(volts, [0.3, 0.55, 0.8], [9.75e9, 9.95e9, 10.15e9]))
        params["raw"]["vco"]["freq_hz"] = table
        points = noise_budget.lock_points(params)
        print(f"steep band {steep}: lowest in band {points['lowest bandwidth']['band']}, "
              f"highest in band {points['highest bandwidth']['band']}")
        assert points["lowest bandwidth"]["band"] == flat
        assert points["highest bandwidth"]["band"] == steep


def test_lock_points_fail_out_of_reach():
    params = noise_budget.load_params(PARAMS)
    params["raw"]["vco"]["freq_hz"] = [list(np.linspace(8e9, 8.5e9, 7)) for _ in range(8)]
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.lock_points(params)


def test_tail_code_is_the_first_at_amp_low():
    params = {"raw": {"vco": {"amplitude_by_code_v": [0.2, 0.3, 0.46, 0.5, 0.7], "amp_low_v": 0.45}}}
    assert noise_budget.tail_code(params) == 2
    params["raw"]["vco"]["amplitude_by_code_v"] = [0.2, 0.3, 0.4]
    assert noise_budget.tail_code(params) == 2
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.tail_code({"raw": {"vco": {"amp_low_v": 0.45}}})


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
    for phase in range(noise_budget.PHASES):
        lines.append(f"core_bias phase={phase} ic={1e-3 * (phase + 1)}")
        if phase != drop:
            lines.append(f"core_noise phase={phase} f=1e10 s={1e-11 * (1 + phase % 2):.6g}")
    text = "\n".join(lines) + "\n"
    seen = {}

    def fake(out, name, deck, extra=None):
        seen["deck"] = deck
        return None, text, 1.0
    monkeypatch.setattr(noise_budget, "simulate", fake)
    return seen


CORE_BIAS = {"t_core": 10.0, "vbb": 1.77, "collector": np.linspace(2.0, 3.0, 16), "base": np.full(16, 1.8),
             "emitter": np.full(16, 1.0)}


def test_core_run_reads_white_density_and_drives_the_partner_half_a_cycle_on(monkeypatch):
    seen = canned_core_run(monkeypatch)
    core, _ = noise_budget.run_core(None, CORE_BIAS)
    assert core["white"][0] == pytest.approx(1e-22)
    assert core["white"][1] == pytest.approx(4e-22)
    assert core["current"][15] == pytest.approx(16e-3)
    own = [line for line in seen["deck"].splitlines() if line.startswith("compose vc_phase")][0].split()[3:]
    partner = [line for line in seen["deck"].splitlines() if line.startswith("compose vcn_phase")][0].split()[3:]
    assert float(own[0]) == pytest.approx(2.0) and float(partner[0]) == pytest.approx(CORE_BIAS["collector"][8])
    assert ".param t_core=10 v_vbb=1.77" in seen["deck"]


def test_core_run_missing_a_point_fails(monkeypatch):
    canned_core_run(monkeypatch, drop=5)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.run_core(None, CORE_BIAS)


# Sensitivities by injection

def oscillator_record(frequency, nodes, stop=noise_budget.ISF_SETTLE + 0.1e-9, step=0.5e-12):
    t = np.arange(0, stop, step)
    data = {name: (t, np.full(t.size, 0.0)) for name in noise_budget.ISF_NAMES}
    data["tank"] = (t, np.sin(2 * np.pi * frequency * t))
    for name, level in nodes.items():
        data[name] = (t, np.full(t.size, level) + 0.1 * np.sin(2 * np.pi * frequency * t))
    return data


def test_sensitivities_read_size_and_sign():
    # vbb up 20 mV lowers the frequency by 2 MHz; one base moved +10 and -12 mV follows -5 MHz/V and
    # 1500 MHz/V^2; the gate runs move both halves, with 100 MHz/V on half a and 40 MHz/V on half b
    nodes = {"v(xosc.xcore.vbb)": 1.77, "v(xosc.xcore.xpi.b_p)": 1.70, "gate_a": 0.79, "gate_b": 0.71}
    f0 = 10e9
    reference = oscillator_record(f0, nodes)
    runs = {
        "vbb": oscillator_record(f0 - 2e6, dict(nodes, **{"v(xosc.xcore.vbb)": 1.79})),
        "base": oscillator_record(f0 - 5e6 * 0.010 + 1.5e9 * 0.010 ** 2,
                                  dict(nodes, **{"v(xosc.xcore.xpi.b_p)": 1.71})),
        "base_minus": oscillator_record(f0 + 5e6 * 0.012 + 1.5e9 * 0.012 ** 2,
                                        dict(nodes, **{"v(xosc.xcore.xpi.b_p)": 1.688})),
        "gate_a": oscillator_record(f0 + 100e6 * 0.0145 + 40e6 * 0.004,
                                    dict(nodes, gate_a=0.79 + 0.0145, gate_b=0.71 + 0.004)),
        "gate_b": oscillator_record(f0 + 100e6 * 0.004 + 40e6 * 0.0148,
                                    dict(nodes, gate_a=0.79 + 0.004, gate_b=0.71 + 0.0148)),
    }
    sense = noise_budget.sensitivities(reference, runs, 1 / f0)
    print({key: value for key, value in sense.items() if key != "moved"})
    assert sense["vbb"] == pytest.approx(-2e6 / noise_budget.INJECTIONS["vbb"][1], rel=0.02)
    assert sense["base_hz_per_v"] == pytest.approx(-5e6, rel=0.05)
    assert sense["base_square_hz_per_v2"] == pytest.approx(1.5e9, rel=0.02)
    ohms = 0.022 / (noise_budget.INJECTIONS["base"][1] - noise_budget.INJECTIONS["base_minus"][1])
    assert sense["base"] == pytest.approx(-5e6 * ohms, rel=0.05)
    assert sense["gate_a"] == pytest.approx(100e6, rel=0.02)
    assert sense["gate_b"] == pytest.approx(40e6, rel=0.05)
    assert sense["moved"]["vbb"]["v(xosc.xcore.vbb)"] == pytest.approx(0.02, rel=1e-3)


def test_gate_runs_that_move_the_halves_alike_fail():
    nodes = {"gate_a": 0.79, "gate_b": 0.71}
    reference = oscillator_record(10e9, nodes)
    moved = oscillator_record(10e9 + 1e6, dict(nodes, gate_a=0.80, gate_b=0.72))
    base = {"base": oscillator_record(10e9, dict(nodes, **{"v(xosc.xcore.xpi.b_p)": 0.01})),
            "base_minus": oscillator_record(10e9, dict(nodes, **{"v(xosc.xcore.xpi.b_p)": -0.01}))}
    runs = dict(base, vbb=reference, gate_a=moved, gate_b=moved)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.sensitivities(reference, runs, 1e-10)


def test_a_run_without_cycles_in_the_window_fails():
    reference = oscillator_record(10e9, {})
    flat = oscillator_record(10e9, {})
    flat["tank"] = (flat["tank"][0], np.ones(flat["tank"][0].size))
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.sensitivities(reference, {"vbb": flat, "base": reference, "base_minus": reference,
                                               "gate_a": reference, "gate_b": reference}, 1e-10)

    # Base runs that do not move the base either way fail
    runs = {name: reference for name in noise_budget.INJECTIONS}
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.sensitivities(reference, runs, 1e-10)


# Low-frequency noise by device

def write_raw(path, names, rows):
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


RAW_NAMES = ["frequency", "inoise_spectrum", "onoise_q.xosc.xtail.xq0a.qnpn13g2",
             "onoise_q.xosc.xtail.xq0a.qnpn13g2_ic", "onoise_n.xbias.xm_et_ref.nsg13_lv_pmos",
             "onoise_n.xbias.xm_et_ref.nsg13_lv_pmos_flicker", "onoise_rband0", "onoise_spectrum"]


def test_noise_raw_gives_each_device_once(tmp_path):
    rows = [[1e5, 2e-9, 3e-8, 3e-8, 4e-8, 4e-8, 1e-12, 5e-8], [1e6, 1e-9, 3e-9, 3e-9, 4e-9, 4e-9, 1e-12, 5e-9]]
    write_raw(tmp_path / "case.raw", RAW_NAMES, rows)
    f, inoise, onoise, devices = noise_budget.read_noise_raw(tmp_path / "case.raw")
    assert list(f) == [1e5, 1e6]
    assert sorted(devices) == ["rband0", "xbias.xm_et_ref", "xosc.xtail.xq0a"]
    assert devices["xbias.xm_et_ref"][0] == pytest.approx(4e-8)
    assert onoise[1] == pytest.approx(5e-9) and inoise[0] == pytest.approx(2e-9)


def test_garbled_noise_raw_fails(tmp_path):
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.read_noise_raw(tmp_path / "missing.raw")
    path = tmp_path / "short.raw"
    write_raw(path, RAW_NAMES, [[1e5, 2e-9, 3e-8, 3e-8, 4e-8, 4e-8, 1e-12, 5e-8]] * 2)
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.read_noise_raw(path)


def test_frequency_noise_refers_each_device_to_its_node():
    # A tail device giving 2 mV/rtHz at the tail node where the test current's transfer is 1 kOhm
    # acts as 2 uA/rtHz, and at -50 MHz/mA it moves the frequency by 100 kHz/rtHz. A base device
    # counts four times, and the gates' output is already in Hz.
    f = np.array([1e5, 1e6])
    transfer = 1e3
    outputs = {
        "tail": (f, np.full(2, 1e-3 / transfer), np.full(2, 1e-3),
                 {"xosc.xtail.xq0a": np.full(2, 2e-3), "xosc.xcore.xpi.xqp": np.full(2, 5e-3)}),
        "vbb": (f, np.full(2, 1e-6), np.full(2, 1e-3), {"xosc.xcore.xbb.xqd1": np.full(2, 1e-4)}),
        "base": (f, np.full(2, 1e-9), np.full(2, 1e-6), {"xosc.xcore.xpi.xqp": np.full(2, 1e-6)}),
        "gates": (f, np.full(2, 1.0), np.full(2, 1.0), {"xosc.xbi.xva.xrap": np.full(2, 30.0)}),
    }
    sense = {"tail": -50e9, "vbb": -100e9, "base": 30e9}
    grid, noise = noise_budget.frequency_noise(outputs, sense)
    assert noise["xosc.xtail.xq0a"][0][0] == pytest.approx((100e3) ** 2, rel=1e-9)
    assert noise["xosc.xcore.xbb.xqd1"][0][0] == pytest.approx((1e-4 * 1e-3 * 100e9) ** 2, rel=1e-9)
    assert noise["xosc.xcore.xpi.xqp"] == (pytest.approx(np.full(2, 4 * (1e-9 * 30e9) ** 2)), "base")
    assert noise["xosc.xbi.xva.xrap"][0][1] == pytest.approx(900.0)

    # A group whose devices are missing fails
    outputs["vbb"] = (f, np.full(2, 1e-6), np.full(2, 1e-3), {"xosc.xdet.xq_r1": np.full(2, 1e-4)})
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.frequency_noise(outputs, sense)


def test_device_labels():
    assert noise_budget.device_label("q.xosc.xtail.xq0a.qnpn13g2") == "xosc.xtail.xq0a"
    assert noise_budget.device_label("n.xosc.xbi.xva.xrap.nr1") == "xosc.xbi.xva.xrap"
    assert noise_budget.device_label("rband0") == "rband0"
    assert noise_budget.group_of("xosc.xcore.xpi.xqp") == "base"
    assert noise_budget.group_of("xosc.xcore.xpi.xqn") is None
    assert noise_budget.group_of("xbias.xm_et_ref") == "tail"


def test_device_shares_of_a_known_budget():
    # Frequency noise of 100 Hz/rtHz on a tail device gives L = 1e4 / (2 f^2), -83.0 dBc/Hz at
    # 1 MHz; a base device already holding its four sides at twice that density takes two thirds
    params = noise_budget.load_params(PARAMS)
    point = noise_budget.lock_points(params)["lowest bandwidth"]
    isf = {"coefficients": np.array([0.0, 1e12, 0.0]), "period": 1 / point["target"]}
    core = {"white": np.full(noise_budget.PHASES, 1e-40), "current": np.ones(noise_budget.PHASES)}
    tail = {"white": 1e-40}
    tank = {"densities": [0.0] * 6}
    pump = {"f": np.array([1e4, 1e9]), "density": np.full(2, 1e-40)}
    low = {"f": np.array([1e5, 1e8]),
           "devices": {"xosc.xtail.xq0a": (np.full(2, 1e4), "tail"), "xosc.xcore.xpi.xqp": (np.full(2, 2e4), "base")}}
    f, spectra, oscillator_l, parts, _, shares = noise_budget.budget(params, point, isf, core, tail, tank, pump, [],
                                                                     27.0, low)
    at = int(np.argmin(np.abs(f - 1e6)))
    assert 10 * math.log10(parts["tail low-frequency"][at]) == pytest.approx(-83.0, abs=0.05)
    assert oscillator_l[at] == pytest.approx(3 * parts["tail low-frequency"][at], rel=1e-3)
    _, total = noise_budget.report(f, spectra, point["target"])
    rows = noise_budget.device_shares(f, oscillator_l, parts, shares, total, point["target"])
    print([(row["device"], round(row["share_l_pct"], 2), round(row["share_jitter_pct"], 2)) for row in rows[:3]])
    assert rows[0]["device"] == "xosc.xcore.xpi.xqp x4"
    assert rows[0]["share_l_pct"] == pytest.approx(100 * 2 / 3, rel=1e-3)
    assert rows[1]["share_l_pct"] == pytest.approx(100 / 3, rel=1e-3)
    assert rows[0]["share_jitter_pct"] == pytest.approx(2 * rows[1]["share_jitter_pct"], rel=1e-3)
    assert rows[0]["share_jitter_pct"] + rows[1]["share_jitter_pct"] < 100
