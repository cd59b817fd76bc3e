"""Scenario parsing, worst-case reduction and a short run of the real-number models"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model" / "rnm"))

import params_svh  # noqa: E402
import scenarios  # noqa: E402

PARAMS = CASES / "model_params_tt.json"
HAVE_ICARUS = shutil.which("iverilog") is not None and shutil.which("vvp") is not None


def test_parse_lock_point():
    fields = scenarios.parse_case((CASES / "rnm_lock_point.log").read_text())
    assert fields["lock_time_us"] == pytest.approx(3.403999)
    assert fields["early_edges"] == 0
    assert fields["band"] == 3
    assert fields["trim"] == 2
    assert fields["vtune_v"] == pytest.approx(0.684699)
    assert fields["locked"] == 1


def test_parse_rejects_run_without_end():
    with pytest.raises(scenarios.ScenarioError, match="never reached"):
        scenarios.parse_case((CASES / "rnm_timeout.log").read_text())


def test_parse_rejects_garbled_line():
    with pytest.raises(scenarios.ScenarioError, match="garbled"):
        scenarios.parse_case((CASES / "rnm_garbled.log").read_text())


@pytest.mark.parametrize("line", ["result lor_periods=abc", "result lor_periods=nan", "result x=1 x=2"])
def test_parse_rejects_bad_values(line):
    with pytest.raises(scenarios.ScenarioError):
        scenarios.parse_case(f"{line}\ntb: end reached\n")


def test_parse_empty_input_fails():
    with pytest.raises(scenarios.ScenarioError):
        scenarios.parse_case("")


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_takes_largest_in_either_order(order):
    values = {"fast": 3.2, "slow": 4.55}
    cases = {name: {"lock_time_us": values[name]} for name in order}
    value, name = scenarios.worst(cases, "lock_time_us")
    assert value == 4.55
    assert name == "slow"


def test_worst_of_nothing_fails():
    with pytest.raises(scenarios.ScenarioError):
        scenarios.worst({}, "lor_periods")


def test_share_counts_wrong_order_and_fault_as_failures():
    outcomes = {
        "a": {"i_leads": 1, "seq_fault": 0},
        "b": {"i_leads": 0, "seq_fault": 0},
        "c": {"i_leads": 1, "seq_fault": 1},
        "d": {"i_leads": 1, "seq_fault": 0},
    }
    assert scenarios.share_passed(outcomes) == 50.0
    with pytest.raises(scenarios.ScenarioError):
        scenarios.share_passed({})


def test_case_lists_cover_the_brief():
    locks = scenarios.lock_cases()
    assert len(locks) == 3 * 4 * 3
    assert sum("+mode=lock_point" in case[2] for case in locks) == 3
    lors = scenarios.lor_cases()
    assert len(lors) == 8
    startups = scenarios.startup_cases()
    assert len(startups) >= 64
    assert sum(any(arg.startswith("+rnm_wrong_start=") for arg in case[1]) for case in startups) >= 1


def test_every_case_ends_on_simulated_time():
    runs = [case[2] for case in scenarios.lock_cases()] + [case[1] for case in scenarios.lor_cases()]
    runs += [case[1] for case in scenarios.startup_cases()]
    runs += [case[1] for case in scenarios.worst_path_cases(306.25e6)]
    for plusargs in runs:
        limits = [float(arg.split("=")[1]) for arg in plusargs if arg.startswith("+max_us=")]
        assert limits == [scenarios.MAX_US]
    for name, plusargs in scenarios.path_cases():
        limits = [float(arg.split("=")[1]) for arg in plusargs if arg.startswith("+max_us=")]
        assert len(limits) == 1 and limits[0] >= scenarios.MAX_US


def test_worst_path_runs_over_at_least_16_reference_phases():
    phases = [float(arg.split("=")[1]) for _, plusargs in scenarios.worst_path_cases(306.25e6)
              for arg in plusargs if arg.startswith("+ref_phase=")]
    assert len(set(phases)) >= 16
    assert min(phases) == 0.0 and max(phases) < 1.0


def test_path_cases_step_the_reference_and_hold_the_pump():
    paths = dict(scenarios.path_cases())
    assert set(paths) == {"rail_step", "acquire_timeout"}
    assert f"+ref_step={scenarios.RAIL_STEP}" in paths["rail_step"]
    assert "+hold_first_pump" in paths["acquire_timeout"]


def test_params_missing_key_fails(tmp_path):
    params = json.loads(PARAMS.read_text())
    del params["pfd"]["window_s"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(params_svh.ParamsError, match="window_s"):
        params_svh.write_svh(str(path), str(tmp_path / "model_params.svh"))


def test_params_short_band_table_fails(tmp_path):
    params = json.loads(PARAMS.read_text())
    params["vco"]["freq_hz"] = params["vco"]["freq_hz"][:7]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(params_svh.ParamsError, match="8 bands"):
        params_svh.write_svh(str(path), str(tmp_path / "model_params.svh"))


def test_params_garbled_json_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"pump": ')
    with pytest.raises(params_svh.ParamsError, match="not JSON"):
        params_svh.write_svh(str(path), str(tmp_path / "model_params.svh"))


def test_params_macros_carry_the_values(tmp_path):
    text_path = tmp_path / "model_params.svh"
    params_svh.write_svh(str(PARAMS), str(text_path))
    text = text_path.read_text()
    assert "`define RNM_PUMP_ICP_UP_A 4.400000000000e-04" in text
    assert "`define RNM_FILTER_C1 1.300000000000e-10" in text
    assert "f[28] = 9.685000000000e+09;" in text  # band 4 at 0.30 V, the typical curve


def manual_run(tmp_path, band, ref_hz, max_us, params=PARAMS):
    image = scenarios.compile_bench(params, ROOT / "logic", tmp_path, with_logic=False)
    result = subprocess.run(["vvp", "-n", str(image), "+mode=manual", f"+band={band}", f"+ref_hz={ref_hz}",
                             f"+max_us={max_us}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return scenarios.parse_case(result.stdout)


def crossing(band, target):
    params = json.loads(PARAMS.read_text())
    volts = params["vco"]["vtune_v"]
    freqs = params["vco"]["freq_hz"][band]
    for k in range(len(volts) - 1):
        if freqs[k] <= target <= freqs[k + 1]:
            return volts[k] + (target - freqs[k]) / (freqs[k + 1] - freqs[k]) * (volts[k + 1] - volts[k])
    raise AssertionError("target outside the band")


@pytest.mark.skipif(not HAVE_ICARUS, reason="Icarus Verilog is not installed")
@pytest.mark.parametrize("ref_hz, target", [(312.5e6, 10.0e9), (318.75e6, 10.2e9)])
def test_models_lock_on_a_manual_band(tmp_path, ref_hz, target):
    fields = manual_run(tmp_path, 4, ref_hz, 2.5)
    print(f"band 4 at {target / 1e9} GHz: {fields}")
    assert fields["freq_hz"] == pytest.approx(target, rel=5e-6)
    assert fields["vtune_v"] == pytest.approx(crossing(4, target), abs=3e-3)
    assert fields["window_run"] == 64
    assert fields["phase_error_ps"] == pytest.approx(2.18, abs=0.3)


@pytest.mark.skipif(not HAVE_ICARUS, reason="Icarus Verilog is not installed")
def test_static_offset_keeps_its_sign(tmp_path):
    # An fb edge early by 5 ps, with 2 % more down current than up
    params = json.loads(PARAMS.read_text())
    params["pump"]["static_offset_s"] = -5e-12
    params["pump"]["icp_dn_a"] = 1.02 * params["pump"]["icp_up_a"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    fields = manual_run(tmp_path, 4, 312.5e6, 2.5, path)
    assert fields["phase_error_ps"] == pytest.approx(-5.0, abs=0.3)
    assert fields["freq_hz"] == pytest.approx(10e9, rel=5e-6)


@pytest.mark.skipif(not HAVE_ICARUS, reason="Icarus Verilog is not installed")
def test_models_do_not_lock_on_a_band_out_of_reach(tmp_path):
    # Band 0 ends at 9.55 GHz, so the loop rails vtune high and the window never holds
    fields = manual_run(tmp_path, 0, 312.5e6, 2.5)
    assert fields["freq_hz"] < 9.9e9
    assert fields["vtune_v"] > 0.8
    assert fields["window_run"] < 64


def test_missing_logic_fails(tmp_path):
    with pytest.raises(scenarios.ScenarioError, match="qpll_logic.sv not found"):
        scenarios.compile_bench(PARAMS, tmp_path / "nologic", tmp_path / "out")


def test_runner_exits_nonzero_without_logic(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "rnm" / "scenarios.py"), "--params", str(PARAMS),
                             "--logic", str(tmp_path), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, env={**os.environ})
    assert result.returncode != 0
    assert "lock_time_us" not in result.stdout


def preset_reference(params, v_start, times, node="vtune"):
    """vtune, or the varactors' own voltage, of the filter held at the mid preset, in closed form for a constant load."""
    import numpy as np

    pump, filt, load = params["pump"], params["filter"], params["vtune_load"][0]
    cap = np.array([filt["c1"], filt["c2"] + filt["cw_vcp_f"], filt["c3"] + filt["cw_vtune_f"] + load["c_high_f"],
                    load["c_series_f"]])
    g1, g3, gs, gp = 1 / filt["r1"], 1 / filt["r3"], 1 / load["r_series_ohm"], 1 / pump["preset_ohm"]
    conductance = np.array([[g1, -g1, 0, 0], [-g1, g1 + g3 + gp, -g3, 0], [0, -g3, g3 + gs, -gs], [0, 0, -gs, gs]])
    scale = 1 / np.sqrt(cap)
    rates, modes = np.linalg.eigh(scale[:, None] * conductance * scale[None, :])
    final = np.full(4, pump["preset_v"][0])
    start = modes.T @ ((np.full(4, v_start) - final) / scale)
    row = scale[2] * modes[2]
    if node == "v_var":
        share = load["c_high_f"] / (load["c_high_f"] + load["c_series_f"])
        row = share * row + (1 - share) * scale[3] * modes[3]
    return final[2] + row @ (start[:, None] * np.exp(-np.outer(rates, times)))


@pytest.mark.skipif(not HAVE_ICARUS, reason="Icarus Verilog is not installed")
def test_feedback_edges_follow_the_integrated_phase(tmp_path):
    import numpy as np

    # One load point keeps the network linear, so vtune has a closed form to integrate against
    params = json.loads(PARAMS.read_text())
    params["vtune_load"] = [params["vtune_load"][3]]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    image = scenarios.compile_bench(path, ROOT / "logic", tmp_path, with_logic=False)
    result = subprocess.run(["vvp", "-n", str(image), "+mode=trace", "+band=4", "+rnm_start_vtune=0.30", "+release_ns=2",
                             "+preset_release_ns=5000", "+max_us=3", "+gate_open_ns=100.123", "+gate_close_ns=300.456"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    checks = scenarios.parse_case(result.stdout)
    traced = [line.split() for line in result.stdout.splitlines() if line.startswith("edge t=")]
    edges = np.array([float(fields[1].split("=")[1]) for fields in traced])
    traced_vtune = np.array([float(fields[2].split("=")[1]) for fields in traced])
    traced_at = np.array([float(fields[3].split("=")[1]) for fields in traced])
    assert len(edges) == 128

    # Integrate the oscillator's phase at 0.1 ps from the first edge and find where it passes each 32 cycles
    delay = params["divider"]["delay_s"]
    times = np.arange(edges[0] - delay, edges[-1] - delay + 1e-9, 0.1e-12)
    vtune = preset_reference(params, 0.30, times, node="v_var")
    freq = np.interp(vtune, params["vco"]["vtune_v"], params["vco"]["freq_hz"][4])
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(times))))
    expected = np.interp(32.0 * np.arange(len(edges)), phase, times) + delay
    error = edges - expected
    print(f"vtune from {vtune[0]:.4f} to {vtune[-1]:.4f} V, fb period {np.diff(edges)[0] * 1e12:.3f} to"
          f" {np.diff(edges)[-1] * 1e12:.3f} ps, worst edge error {np.max(np.abs(error)) * 1e15:.1f} fs")
    assert vtune[-1] - vtune[0] > 0.02
    assert np.max(np.abs(error)) < 20e-15

    # the filter's published vtune matches the closed form at its own update times
    assert np.max(np.abs(traced_vtune - preset_reference(params, 0.30, traced_at))) < 1e-6

    # the Johnson state walks legally, 8 steps a feedback cycle
    assert checks["johnson_errors"] == 0
    assert abs(checks["johnson_steps"] - 8 * len(edges)) <= 8

    # the gates open and close only between whole output pulses, I and Q each one edge a feedback cycle
    period = np.mean(np.diff(edges))
    assert checks["narrowest_ps"] * 1e-12 > 0.45 * period
    assert abs(checks["output_edges"] - 2 * (300.456e-9 - 100.123e-9) / period) <= 2


def test_case_without_its_result_fails():
    fields = scenarios.parse_case("tb: reset released\ntb: end reached\n")
    with pytest.raises(scenarios.ScenarioError, match="no lor_periods"):
        scenarios.require(fields, ["lor_periods"], "lor_stuckhigh_fb0")
    fields = scenarios.parse_case((CASES / "rnm_lock_point.log").read_text())
    assert scenarios.require(fields, ["lock_time_us", "vtune_v"], "lock")["vtune_v"] == pytest.approx(0.684699)


def test_params_with_interface_keys_only_take_the_defaults(tmp_path):
    params = json.loads(PARAMS.read_text())
    for section, key in params_svh.OPTIONAL:
        params[section].pop(key, None)
    params["vco"]["lc_fit"] = {"residual_hz": 1e6}
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    flat = params_svh.write_svh(str(path), str(tmp_path / "model_params.svh"))
    assert flat[("vco", "startup_s")] == 3e-9
    assert flat[("pump", "preset_ohm")] == 165.0
    assert flat["preset_v"] == [0.55, 0.35, 0.75]


def test_worst_path_parameters_take_the_longest_path():
    params = json.loads(PARAMS.read_text())
    variant, ref_hz = scenarios.worst_path_params(params)
    flat = params_svh.check(variant)
    low = flat[("vco", "amp_low_v")]
    amplitudes = flat["amplitude_by_code_v"]
    assert amplitudes[6] < low <= amplitudes[7] < flat[("vco", "amp_high_v")]
    assert ref_hz * 32 == pytest.approx(9.8e9)

    # every trial band above the target at mid, band 1 nearest, short at the low preset, band 0 reaching
    volts = variant["vco"]["vtune_v"]
    table = variant["vco"]["freq_hz"]

    def at(band, vtune):
        return float(np.interp(vtune, volts, table[band]))

    target = 9.8e9
    assert at(0, 0.55) < target < at(1, 0.55) < at(2, 0.55) < at(4, 0.55)
    assert at(1, 0.55) - target < target - at(0, 0.55)
    assert at(1, 0.35) > target * (1 + 3 / 1280)
    assert at(0, 0.75) > target * (1 + 3 / 1280)


def test_worst_path_stretches_a_band_0_that_falls_short():
    params = json.loads(PARAMS.read_text())
    params["vco"]["freq_hz"][0] = [freq * 0.97 for freq in params["vco"]["freq_hz"][0]]
    variant, _ = scenarios.worst_path_params(params)
    volts = variant["vco"]["vtune_v"]
    band0 = variant["vco"]["freq_hz"][0]
    assert float(np.interp(0.75, volts, band0)) > 9.8e9 * (1 + 6 / 1280)
    assert "stretched by 1.0" not in variant["note"]


@pytest.mark.parametrize("short, alarm, count", [(0, 0, 0), (1, 0, 1), (0, 1, 1), (1, 1, 2)])
def test_amplitude_flags_fail_a_lock_case(short, alarm, count):
    fields = {"lock_time_us": 3.0, "amp_short": short, "amp_alarm": alarm, "tail_code": 7.0}
    assert len(scenarios.amplitude_faults("lock_case", fields)) == count


def test_amplitude_flags_must_be_printed():
    with pytest.raises(scenarios.ScenarioError, match="no amp_short"):
        scenarios.amplitude_faults("lock_case", {"lock_time_us": 3.0})


def test_state_steps_read_the_trace():
    text = ("tb: reset released\nstate code=2 cycles=29 band=4 tail_code=7 kicks=1\n"
            "state code=7 cycles=8 band=1 tail_code=7 kicks=3\nresult lock_time_us=4.9\n")
    assert scenarios.state_steps(text) == [("amplitude", 29, 4, 7, 1), ("tune", 8, 1, 7, 3)]
    for code in (9, 17):
        with pytest.raises(scenarios.ScenarioError):
            scenarios.state_steps(f"state code={code} cycles=1 band=1 tail_code=7 kicks=3\n")


@pytest.mark.skipif(not HAVE_ICARUS, reason="Icarus Verilog is not installed")
def test_worst_path_runs_through_every_step(tmp_path):
    variant, ref_hz = scenarios.worst_path_params(json.loads(PARAMS.read_text()))
    path = tmp_path / "params.json"
    path.write_text(json.dumps(variant))
    image = scenarios.compile_bench(path, ROOT / "logic", tmp_path)
    name, plusargs = scenarios.worst_path_cases(ref_hz)[0]
    fields, _ = scenarios.run_case(image, name, plusargs, tmp_path)
    assert fields["kicks"] == 3 and fields["tail_code"] == 7
    assert fields["amp_short"] == 0 and fields["amp_alarm"] == 0
    steps = scenarios.state_steps((tmp_path / "cases" / f"{name}.log").read_text())
    states = [step[0] for step in steps]
    assert states.count("kick") == 3 and states.count("tune") == 2 and "search" not in states
    assert [step[1] for step in steps if step[0] == "count"] == [96, 44, 44]
    assert steps[-1][0] == "acquire" and steps[-1][2] == 0
    assert 3.5 < fields["lock_time_us"] < 4.5


@pytest.mark.skipif(not HAVE_ICARUS, reason="Icarus Verilog is not installed")
def test_a_short_amplitude_fails_the_lock_case(tmp_path):
    # every code below amp_low, so the sequencer stops at code 7 with amp_short
    params = json.loads(PARAMS.read_text())
    params["vco"]["amplitude_by_code_v"] = [0.30 + 0.01 * code for code in range(8)]
    params["vco"]["tail_by_code_a"] = [4e-3 + 0.5e-3 * code for code in range(8)]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    image = scenarios.compile_bench(path, ROOT / "logic", tmp_path)
    name, _, plusargs = scenarios.lock_cases()[0]
    fields, _ = scenarios.run_case(image, name, plusargs, tmp_path)
    assert fields["amp_short"] == 1 and fields["tail_code"] == 7
    faults = scenarios.amplitude_faults(name, fields)
    assert len(faults) == 1 and "amp_short" in faults[0]


def test_worst_path_reaches_the_top_code_on_a_flat_table():
    params = json.loads(PARAMS.read_text())
    params["vco"]["amplitude_by_code_v"] = [0.36] * 8
    params["vco"]["tail_by_code_a"] = [5.28e-3] * 8
    variant, _ = scenarios.worst_path_params(params)
    amplitudes = variant["vco"]["amplitude_by_code_v"]
    low = params_svh.check(variant)[("vco", "amp_low_v")]
    assert max(amplitudes[:7]) < low <= amplitudes[7]


@pytest.mark.skipif(not HAVE_ICARUS, reason="Icarus Verilog is not installed")
def test_rail_step_and_timeout_paths_lock(tmp_path):
    image = scenarios.compile_bench(PARAMS, ROOT / "logic", tmp_path)
    paths = dict(scenarios.path_cases())
    fields, _ = scenarios.run_case(image, "rail_step", paths["rail_step"], tmp_path)
    states = [step[0] for step in scenarios.state_steps((tmp_path / "cases" / "rail_step.log").read_text())]
    assert states.count("acquire") == 2 and "search" not in states
    assert fields["lock_band"] == 5 and 0.5 < fields["step_to_lock_us"] < fields["lock_time_us"]
    fields, _ = scenarios.run_case(image, "acquire_timeout", paths["acquire_timeout"], tmp_path)
    assert fields["timeout_us"] == pytest.approx(400 * 12.8e-3, abs=0.02)
    assert fields["lock_time_us"] > fields["timeout_us"] + 2.0


def startup_share(tmp_path, recovers, seeds):
    """Share of the given start-up cases that end with I leading, on the typical parameters with the
    recovery after a wrong start set."""
    params = json.loads(PARAMS.read_text())
    params["vco"]["i_leads_after_wrong_start"] = recovers
    tmp_path.mkdir()
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    image = scenarios.compile_bench(path, ROOT / "logic", tmp_path)
    cases = dict(scenarios.startup_cases())
    outcomes = {}
    for seed in seeds:
        name = f"startup_seed{seed:02d}"
        print(f"running {name} with recovery {recovers}", flush=True)
        outcomes[name], _ = scenarios.run_case(image, name, cases[name], tmp_path)
    return scenarios.share_passed(outcomes), outcomes


@pytest.mark.skipif(not HAVE_ICARUS, reason="Icarus Verilog is not installed")
def test_an_oscillator_that_never_recovers_fails_the_start_up(tmp_path):
    # seeds 1 and 2 force the start that the sequence check reads, and the one before it, wrong
    share, outcomes = startup_share(tmp_path / "held", 0, (1, 2, 3))
    assert share < 100.0
    assert outcomes["startup_seed01"]["i_leads"] == 0 or outcomes["startup_seed01"]["seq_fault"] == 1
    assert outcomes["startup_seed03"]["i_leads"] == 1 and outcomes["startup_seed03"]["seq_fault"] == 0
    share, _ = startup_share(tmp_path / "recovers", 1, (1, 2, 3))
    assert share == 100.0
