"""Loop driver helper tests"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import loop_run  # noqa: E402
import measure  # noqa: E402
import trim_rule  # noqa: E402

DECK = """title
.param band0=0 band1=0 band2=1 vpre=0.55
.param quiet=20n start_error=120p cycles=40
.param tstop={quiet+(cycles+2.5)*3.2n}
.include header.spice
.include netlist.spice
.include blocks/qpll_top.spice
vhold vtune_hold 0 {vpre}
"""


# tank_frequency

def test_tank_frequency_known_answer():
    t = np.arange(0, 20e-9, 2e-12)
    v = np.sin(2 * np.pi * 9.95e9 * t)
    assert loop_run.tank_frequency(t, v, 5e-9, 15e-9) == pytest.approx(9.95e9, rel=1e-5)


def test_tank_frequency_reads_only_its_window():
    t = np.arange(0, 20e-9, 2e-12)
    phase = np.where(t < 10e-9, 10e9 * t, 100 + 5e9 * (t - 10e-9))
    v = np.sin(2 * np.pi * phase)
    assert loop_run.tank_frequency(t, v, 1e-9, 9e-9) == pytest.approx(10e9, rel=1e-5)
    assert loop_run.tank_frequency(t, v, 11e-9, 19e-9) == pytest.approx(5e9, rel=1e-5)


def test_tank_frequency_stopped_oscillator():
    t = np.arange(0, 20e-9, 2e-12)
    with pytest.raises(loop_run.RunError, match="tank cycles"):
        loop_run.tank_frequency(t, np.full_like(t, 0.3), 5e-9, 15e-9)


# preset_voltage

def test_preset_voltage_known_answer():
    vpre, gain = loop_run.preset_voltage(9.9e9, 10.08e9, 0.45, 0.65, target=10e9)
    assert gain == pytest.approx(0.9e9)
    assert vpre == pytest.approx(0.45 + 0.1e9 / 0.9e9)


def test_preset_voltage_target_below_both_points():
    vpre, _ = loop_run.preset_voltage(10.05e9, 10.23e9, 0.45, 0.65, target=10e9)
    assert vpre == pytest.approx(0.45 - 0.05e9 / 0.9e9)


def test_preset_voltage_wrong_way():
    with pytest.raises(loop_run.RunError, match="wrong way"):
        loop_run.preset_voltage(10.08e9, 9.9e9, 0.45, 0.65)
    with pytest.raises(loop_run.RunError, match="wrong way"):
        loop_run.preset_voltage(10e9, 10e9, 0.45, 0.65)


# thermal_presets

def write_thermal(path, core_i, core_q, tail, rows=200):
    t = np.linspace(0, 40e-9, rows)
    with open(path, "w") as handle:
        handle.write("time v(xclk.xosc.xcore.xpi.xqp.t) time v(xclk.xosc.xcore.xpq.xqp.t) time v(xclk.xosc.xtail.xq0a.t)\n")
        for index, time in enumerate(t):
            late = index >= rows - 5
            values = (core_i if late else 3.0, core_q if late else 3.0, tail if late else 0.5)
            handle.write(" ".join(f"{time:.6e} {value:.6e}" for value in values) + "\n")


def test_thermal_presets_known_answer(tmp_path):
    write_thermal(tmp_path / "thermal.dat", 14.0, 13.0, 2.2)
    assert loop_run.thermal_presets(tmp_path / "thermal.dat", last=0.5e-9) == {"t_core": 13.5, "t_tail": 2.2}


def test_thermal_presets_implausible(tmp_path):
    write_thermal(tmp_path / "thermal.dat", -1.0, -1.0, 2.2)
    with pytest.raises(loop_run.RunError, match="not plausible"):
        loop_run.thermal_presets(tmp_path / "thermal.dat", last=0.5e-9)


def test_thermal_presets_missing(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        loop_run.thermal_presets(tmp_path / "thermal.dat")


def test_thermal_presets_garbled(tmp_path):
    write_thermal(tmp_path / "thermal.dat", 14.0, 13.0, 2.2)
    text = (tmp_path / "thermal.dat").read_text().replace("e+01", "x+01", 1)
    (tmp_path / "thermal.dat").write_text(text)
    with pytest.raises(measure.MeasureError):
        loop_run.thermal_presets(tmp_path / "thermal.dat")


# set_params and resolve_includes

def test_set_params_known_answer():
    deck = loop_run.set_params(DECK, {"band0": 1, "band2": 0, "vpre": 0.61234, "quiet": 2e-08, "cycles": 10})
    assert ".param band0=1 band1=0 band2=0 vpre=0.61234\n" in deck
    assert ".param quiet=2e-08 start_error=120p cycles=10\n" in deck
    assert "{quiet+(cycles+2.5)*3.2n}" in deck
    assert "vhold vtune_hold 0 {vpre}" in deck


def test_set_params_unknown_name():
    with pytest.raises(loop_run.RunError, match="found 0 times"):
        loop_run.set_params(DECK, {"vpreset": 0.5})


def test_resolve_includes(tmp_path):
    deck = loop_run.resolve_includes(DECK, "/kit/header.sp", "/run/netlist.sp")
    assert ".include /kit/header.sp\n" in deck
    assert ".include /run/netlist.sp\n" in deck
    assert f".include {loop_run.ROOT / 'blocks' / 'qpll_top.spice'}\n" in deck


def test_resolve_includes_missing_block():
    with pytest.raises(loop_run.RunError, match="not found"):
        loop_run.resolve_includes(DECK.replace("qpll_top", "qpll_none"), "h", "n")


# band_bits

def test_band_bits():
    assert loop_run.band_bits(4) == {"band0": 0, "band1": 0, "band2": 1}
    assert loop_run.band_bits(3) == {"band0": 1, "band1": 1, "band2": 0}
    with pytest.raises(loop_run.RunError):
        loop_run.band_bits(8)


def test_sequencer_bits_carry_the_corner_tail_code():
    tt = loop_run.sequencer_bits(4, "tt")
    assert tt == {"band0": 0, "band1": 0, "band2": 1, "tail_code0": 1, "tail_code1": 1, "tail_code2": 0}
    cold = loop_run.sequencer_bits(4, "ff_cold")
    assert (cold["tail_code0"], cold["tail_code1"], cold["tail_code2"]) == (0, 1, 0)
    with pytest.raises(loop_run.RunError):
        loop_run.sequencer_bits(4, "nocorner")


def test_tank_amplitude_reads_a_side_peak():
    t = np.linspace(0, 4e-9, 4001)
    differential = 2 * 0.45 * np.sin(2 * np.pi * 10e9 * t)
    assert loop_run.tank_amplitude(t, differential, 1e-9, 3e-9) == pytest.approx(0.45, rel=2e-3)
    assert loop_run.tank_amplitude(t, 2 * differential, 1e-9, 3e-9) == pytest.approx(0.9, rel=2e-3)
    with pytest.raises(loop_run.RunError):
        loop_run.tank_amplitude(t, differential, 5e-9, 6e-9)


# bias_drift

def settling_vbt(tau=20e-9, start=-8e-3, final=0.85):
    t = np.arange(0, 80e-9, 0.1e-9)
    return t, final + start * np.exp(-t / tau)


def test_bias_drift_known_answer():
    t, v = settling_vbt()
    drift, settled = loop_run.bias_drift(t, v, 60e-9)
    expected = -8e-3 * (np.exp(-3.0) - np.exp(-2.5))
    assert drift == pytest.approx(expected, rel=1e-3)
    # within 1 mV of the value at 60 ns: 8 mV (e^(-t/tau) - e^-3) = 1 mV
    assert settled == pytest.approx(-20e-9 * np.log(1 / 8 + np.exp(-3.0)), abs=0.2e-9)


def test_bias_drift_both_directions():
    t, rising = settling_vbt(start=-8e-3)
    _, falling = settling_vbt(start=8e-3)
    rise, rise_settled = loop_run.bias_drift(t, rising, 60e-9)
    fall, fall_settled = loop_run.bias_drift(t, falling, 60e-9)
    assert rise > 0 > fall
    assert rise == pytest.approx(-fall)
    assert rise_settled == pytest.approx(fall_settled)


def test_bias_drift_flat_from_start():
    t = np.arange(0, 80e-9, 0.1e-9)
    assert loop_run.bias_drift(t, np.full_like(t, 0.85), 60e-9) == (0.0, 0.0)


def test_bias_drift_short_record():
    t, v = settling_vbt()
    with pytest.raises(loop_run.RunError, match="does not cover"):
        loop_run.bias_drift(t[t < 50e-9], v[t < 50e-9], 60e-9)


def test_bias_drift_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.read_wrdata(tmp_path / "bias.dat", ["v(vbt)"])


# thermal_preset

def test_thermal_preset_per_corner():
    assert loop_run.thermal_preset("ss_hot") == {"t_core": 8.72, "t_tail": 1.78}
    assert loop_run.thermal_preset("ff_cold") == {"t_core": 6.25, "t_tail": 3.51}
    assert loop_run.thermal_preset("ss_cold") == loop_run.thermal_preset("tt")


# pump trim from the calibration's preset levels

def test_end_turn_frequency_splits_the_reach_presets():
    turn = loop_run.end_turn_frequency()
    assert turn == pytest.approx(10.015625e9)
    below = trim_rule.mid_count(turn * (1 - 1e-9))
    above = trim_rule.mid_count(turn * (1 + 1e-9))
    assert trim_rule.reach_preset(below) == trim_rule.PRESET_HIGH
    assert trim_rule.reach_preset(above) == trim_rule.PRESET_LOW


def test_pump_trim_slow_mid_reads_the_high_end():
    # 1.25 GHz/V over 0.2 V is 32 counts, trim 1
    trim = loop_run.pump_trim(9.99e9, 9.99e9 + 0.2 * 1.25e9, 0.7497)
    assert (trim["trim"], trim["count_mid"], trim["count_end"]) == (1, 1278, 1310)
    assert trim["preset"] == trim_rule.PRESET_HIGH


def test_pump_trim_fast_mid_reads_the_low_end():
    # 1.52 GHz/V over 0.2 V is 38.9 counts, trim 0 as at tt; 0.41 GHz/V is 10.5 counts, trim 3
    # The mid count is twice a 20-cycle count, so 1283.8 eighths read 1282
    trim = loop_run.pump_trim(10.03e9, 10.03e9 - 0.2 * 1.52e9, 0.3502)
    assert (trim["trim"], trim["preset"]) == (0, trim_rule.PRESET_LOW)
    assert (trim["count_mid"], trim["count_end"]) == (1282, 1244)
    assert loop_run.pump_trim(10.03e9, 10.03e9 - 0.2 * 0.41e9, 0.35)["trim"] == 3


def test_pump_trim_end_on_the_wrong_side_fails():
    with pytest.raises(loop_run.RunError):
        loop_run.pump_trim(9.99e9, 9.99e9 - 0.2 * 1.25e9, 0.35)
    with pytest.raises(loop_run.RunError):
        loop_run.pump_trim(10.03e9, 10.3e9, 0.75)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -1e9, None])
def test_pump_trim_garbled_frequency_fails(bad):
    with pytest.raises(loop_run.RunError):
        loop_run.pump_trim(bad, 10.2e9, 0.75)
    with pytest.raises(loop_run.RunError):
        loop_run.pump_trim(9.9e9, bad, 0.75)


def test_trim_bits():
    assert loop_run.trim_bits(0) == {"trim0": 0, "trim1": 0}
    assert loop_run.trim_bits(1) == {"trim0": 1, "trim1": 0}
    assert loop_run.trim_bits(2) == {"trim0": 0, "trim1": 1}
    with pytest.raises(loop_run.RunError):
        loop_run.trim_bits(4)


# Trim of a run started in lock

TRIM_LOG = """trim_reading 0 0.601 3094.71 -31.2694
trim_point 0.601 3094.71
trim_reading 1 0.583421 -3592.46 -718.285
trim_point 0.583421 -3748.59
trim_point 0.59305 -624.961
quiet = 1.195e-07
"""


def test_trim_points_known_answer():
    points = loop_run.trim_points(TRIM_LOG)
    assert [v for v, _ in points] == [0.601, 0.583421, 0.59305]
    assert points[0][1] == pytest.approx(10.00309471e9, abs=1)
    assert points[-1][1] == pytest.approx(9.999375039e9, abs=1)
    assert loop_run.printed_value(TRIM_LOG, "quiet") == pytest.approx(119.5e-9)


@pytest.mark.parametrize("text", [
    TRIM_LOG.replace("-624.961", "1624.961"),
    TRIM_LOG.replace("-624.961", "-1100"),
    "trim_point 0.601 3094.71\n",
    TRIM_LOG.replace("0.583421 -3748.59", "0.583421 fast"),
    TRIM_LOG.replace("0.583421 -3748.59", "0.583421"),
    TRIM_LOG.replace("0.583421 -3748.59", "0.583421 nan"),
])
def test_trim_points_refuse_an_untrimmed_or_garbled_run(text):
    with pytest.raises(loop_run.RunError):
        loop_run.trim_points(text)


def test_printed_value_missing_or_garbled():
    with pytest.raises(loop_run.RunError):
        loop_run.printed_value("t_end = 1e-7\n", "quiet")
    with pytest.raises(loop_run.RunError):
        loop_run.printed_value("quiet = soon\n", "quiet")


def test_tail_on_time_per_corner():
    assert loop_run.tail_on_time("tt") == pytest.approx(45e-9)
    assert loop_run.tail_on_time("ss_hot") == pytest.approx(60e-9)
    assert loop_run.tail_on_time("ff_cold") == pytest.approx(60e-9)
    # the bias must have stood 10 ns before the tail turns on, and it settles by 30.4 ns at tt
    assert loop_run.tail_on_time("tt") - loop_run.BIAS_WINDOW > 30.4e-9


def test_end_turn_frequency_keeps_its_digits_on_the_deck():
    deck = loop_run.set_params(".param f_turn=1e10 hold=20n\n", {"f_turn": f"{loop_run.end_turn_frequency():.10e}"})
    assert float(deck.split("f_turn=")[1].split()[0]) == loop_run.end_turn_frequency()


def test_loop_run_priority_is_raised_or_kept(monkeypatch, capsys):
    levels = {"now": 0}
    monkeypatch.setattr(loop_run.os, "getpriority", lambda which, who: levels["now"])

    def set_priority(which, who, value):
        levels["now"] = value

    monkeypatch.setattr(loop_run.os, "setpriority", set_priority)
    assert loop_run.favour_loop_run(5) is True
    assert levels["now"] == -5
    assert "raised by 5" in capsys.readouterr().out

    def refuse(which, who, value):
        raise PermissionError(1, "Operation not permitted")

    monkeypatch.setattr(loop_run.os, "setpriority", refuse)
    assert loop_run.favour_loop_run(5) is False
    assert levels["now"] == -5
    assert "kept at the default" in capsys.readouterr().out
