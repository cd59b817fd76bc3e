import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_step  # noqa: E402
import step_compare  # noqa: E402

PERIOD = 3.2e-9


def test_edges_in_seconds():
    text = "EDGE fb 1000.5\nEDGE ref 1100.25\nnoise line\nEDGE fb 4200.5\nSTEP end\n"
    ref, fb = loop_step.read_edges(text)
    assert np.allclose(ref, [1.10025e-9])
    assert np.allclose(fb, [1.0005e-9, 4.2005e-9])


def test_garbled_edge_fails():
    with pytest.raises(loop_step.StepError):
        loop_step.read_edges("EDGE fb 1000.5\nEDGE fb twelve\nSTEP end\n")


def test_unfinished_run_fails():
    with pytest.raises(loop_step.StepError):
        loop_step.read_edges("EDGE fb 1000.5\nEDGE ref 1100.0\n")


def test_reference_sits_after_fb_for_a_negative_error():
    fb = 10e-9 + np.arange(20) * 3.19e-9
    start, offset = loop_step.reference_offset(fb, 30e-9, -110e-12, PERIOD)
    paired = fb[np.argmin(np.abs(fb - start))]
    assert paired - start == pytest.approx(-110e-12, abs=1e-15)
    assert abs(start - 30e-9) < PERIOD
    assert offset == pytest.approx(start % PERIOD)


def test_reference_sits_before_fb_for_a_positive_error():
    fb = 10e-9 + np.arange(20) * 3.21e-9
    start, _ = loop_step.reference_offset(fb, 40e-9, 80e-12, PERIOD)
    paired = fb[np.argmin(np.abs(fb - start))]
    assert paired - start == pytest.approx(80e-12, abs=1e-15)


def test_no_fb_edge_near_the_step_fails():
    with pytest.raises(loop_step.StepError):
        loop_step.reference_offset(np.array([1e-9, 4.2e-9]), 60e-9, -100e-12, PERIOD)


def test_line_through_the_preset():
    base = {"vco": {}, "pump": {"preset_v": [0.55, 0.35, 0.75]}}
    params = loop_step.step_params(base, 4, 0.52, 10.0e9, 1.2e9)
    line = params["vco"]["freq_hz"][4]
    volts = params["vco"]["vtune_v"]
    assert np.interp(0.52, volts, line) == pytest.approx(10.0e9)
    assert (line[-1] - line[0]) / (volts[-1] - volts[0]) == pytest.approx(1.2e9)
    assert params["pump"]["preset_v"] == [0.52, 0.35, 0.75]
    assert base["pump"]["preset_v"][0] == 0.55


def test_line_through_the_held_point_with_a_corrected_start():
    base = {"vco": {}, "pump": {"preset_v": [0.55, 0.35, 0.75]}}
    params = loop_step.step_params(base, 4, 0.52061, 10.00838e9, 1.2086e9, start=0.51367)
    line = params["vco"]["freq_hz"][4]
    volts = params["vco"]["vtune_v"]
    assert np.interp(0.52061, volts, line) == pytest.approx(10.00838e9)
    assert np.interp(0.51367, volts, line) == pytest.approx(10.0e9, abs=0.1e6)
    assert params["pump"]["preset_v"] == [0.51367, 0.35, 0.75]


def test_line_needs_a_positive_gain():
    with pytest.raises(loop_step.StepError):
        loop_step.step_params({"vco": {}, "pump": {}}, 4, 0.52, 10.0e9, -1.2e9)


def test_line_frequency_extends_beyond_the_points():
    points = [(0.45, 10.1088e9), (0.6, 10.3109e9)]
    assert loop_step.line_frequency(points, 0.36892) == pytest.approx(9.999558e9, rel=1e-6)
    assert loop_step.line_frequency(points, 0.52) == pytest.approx(10.20311e9, rel=1e-6)
    assert loop_step.line_frequency(list(reversed(points)), 0.7) == pytest.approx(10.44563e9, rel=1e-6)


def test_line_frequency_needs_two_levels():
    with pytest.raises(loop_step.StepError):
        loop_step.line_frequency([(0.45, 10.0e9), (0.45, 10.1e9)], 0.5)


# close time of the model's step run

CASES = ROOT / "tests" / "cases"


def step_case():
    with open(CASES / "model_params_tt.json") as handle:
        base = json.load(handle)
    return loop_step.step_params(base, 4, 0.52, 10.0e9, 1.4e9)


def test_close_must_follow_the_first_reference_edge():
    loop_step.check_close(100e-9, 100.6e-9, PERIOD)
    with pytest.raises(loop_step.StepError):
        loop_step.check_close(100e-9, 100.6e-9 - 2 * PERIOD, PERIOD)
    with pytest.raises(loop_step.StepError):
        loop_step.check_close(100e-9, 100.6e-9 + PERIOD, PERIOD)


def test_model_closed_two_cycles_early_reads_a_gap(tmp_path):
    params = step_case()
    first, step, cycles = 100e-9, -110e-12, 30
    print("loop_step test: model closed at the deck's enable time, then two cycles early", flush=True)
    on_time = loop_step.model_errors(tmp_path / "on_time", params, 4, 1, 60e-9, first + 0.6e-9, first, step, cycles)
    again = loop_step.model_errors(tmp_path / "again", params, 4, 1, 60e-9, first + 0.6e-9, first, step, cycles)
    early = loop_step.model_errors(tmp_path / "early", params, 4, 1, 60e-9, first + 0.6e-9 - 2 * PERIOD, first,
                                   step, cycles)
    assert on_time[0] == pytest.approx(-110, abs=0.5)
    assert step_compare.step_error_pct(on_time, again, cycles)[0] < 0.1
    gap = 100 * np.max(np.abs(early - on_time)) / 110
    print(f"loop_step test: {gap:.2f} % apart, {early[0]:.2f} ps at the step", flush=True)
    assert gap > 5


# linear loop from a step and a start frequency

def test_linear_start_offset_drifts_fb_ahead():
    params = step_case()
    loop = loop_step.linear_loop(params, 1, 0.52, 1.4e9)
    times = np.array([0.0, 0.1e-9, 1e-9])
    # 1 MHz fast at 10 GHz moves fb ahead 1e-4 s a second before the loop acts
    assert loop_step.linear_errors(loop, times, 0.0, 1e6) == pytest.approx([0, -1e-14, -1e-13], rel=2e-3, abs=1e-18)
    assert loop_step.linear_errors(loop, times, 110e-12, 0.0)[0] == pytest.approx(110e-12)


def test_linear_step_matches_the_linear_model():
    params = step_case()
    loop = loop_step.linear_loop(params, 1, 0.52, 1.4e9)
    times = np.arange(46) * PERIOD
    assert np.allclose(loop_step.linear_errors(loop, times, 110e-12, 0.0), loop.step_error(times, 110e-12),
                       rtol=1e-6, atol=1e-16)


def test_residue_beyond_both_signs():
    params = step_case()
    loop = loop_step.linear_loop(params, 1, 0.52, 1.4e9)
    rows = loop_step.residue_beyond(loop, 110e-12, 1e6, 45)
    assert [row[0] for row in rows] == [110e-12, -110e-12]
    # a fast start adds to the window of one sign and takes from the other
    plain = loop_step.residue_beyond(loop, 110e-12, 0.0, 45)
    assert plain[0][1] == pytest.approx(plain[1][1])
    assert rows[0][1] > plain[0][1] + 1e-12 > rows[1][1] + 2e-12


def test_linear_loop_trim_raises_the_pump():
    params = step_case()
    assert loop_step.linear_loop(params, 2, 0.52, 1.4e9).gain == pytest.approx(
        1.5 * loop_step.linear_loop(params, 1, 0.52, 1.4e9).gain)


def test_linear_loop_outside_the_load_table_fails():
    with pytest.raises(loop_step.StepError):
        loop_step.linear_loop(step_case(), 1, 0.95, 1.4e9)
