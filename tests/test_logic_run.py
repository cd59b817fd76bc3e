"""Logic bench and reset test reductions"""

import os
from pathlib import Path
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic_reset_run  # noqa: E402
import logic_run  # noqa: E402

END = "logic_tb: end after 11 checks at 4.490 us\n"


# parse_case

def test_pass_line_with_end():
    text = "logic_tb: case lock_10g0\n  locked at 3.390 us\nCASE lock_10g0 PASS\n" + END
    assert logic_run.parse_case(text, "lock_10g0") == (True, "")


def test_fail_line_keeps_its_reason():
    text = "CASE reach_at FAIL band 4, expected 3\n" + END
    assert logic_run.parse_case(text, "reach_at") == (False, "band 4, expected 3")


def test_missing_case_line_fails():
    with pytest.raises(logic_run.LogicRunError, match="no CASE line"):
        logic_run.parse_case("logic_tb: case lock_10g0\n" + END, "lock_10g0")


@pytest.mark.parametrize("line", [
    "CASE lock_10g0 PAS",
    "CASE lock_10g0 PASS but late",
    "CASE lock_10g0 FAIL",
    "CASE  PASS",
    "CASElock_10g0 PASS",
])
def test_garbled_case_line_fails(line):
    with pytest.raises(logic_run.LogicRunError):
        logic_run.parse_case(line + "\n" + END, "lock_10g0")


def test_missing_end_marker_fails():
    with pytest.raises(logic_run.LogicRunError, match="did not reach its end"):
        logic_run.parse_case("CASE lock_10g0 PASS\n", "lock_10g0")


def test_two_case_lines_fail():
    text = "CASE lock_10g0 PASS\nCASE lock_10g0 FAIL late\n" + END
    with pytest.raises(logic_run.LogicRunError, match="2 CASE lines"):
        logic_run.parse_case(text, "lock_10g0")


def test_other_case_name_fails():
    with pytest.raises(logic_run.LogicRunError, match="reported lock_9g8"):
        logic_run.parse_case("CASE lock_9g8 PASS\n" + END, "lock_10g0")


# summarize

def test_summary_counts_failures_and_cases():
    results = [("a", True, ""), ("b", False, "x"), ("c", False, "y"), ("d", True, "")]
    assert logic_run.summarize(results) == (2, 4)


@pytest.mark.parametrize("results", [
    [("a", False, "x"), ("b", True, "")],
    [("a", True, ""), ("b", False, "x")],
])
def test_summary_in_both_orders(results):
    assert logic_run.summarize(results) == (1, 2)


def test_summary_of_nothing_fails():
    with pytest.raises(logic_run.LogicRunError):
        logic_run.summarize([])


def test_summary_with_a_repeated_case_fails():
    with pytest.raises(logic_run.LogicRunError):
        logic_run.summarize([("a", True, ""), ("a", True, "")])


# amplitude_variant

AMPLITUDE_PARAMS = {"vco": {"amplitude_v": 0.5, "tail_a": 6e-3, "tail_step": 1.2, "tail_code_nominal": 4,
                            "amp_low_v": 0.45}}


@pytest.mark.parametrize("first", [0, 3, 7])
def test_amplitude_variant_reaches_amp_low_first_at_its_code(first):
    variant = logic_run.amplitude_variant(AMPLITUDE_PARAMS, first)
    table = variant["vco"]["amplitude_by_code_v"]
    assert len(table) == 8
    assert table[first] == pytest.approx(0.4725)
    assert [code for code in range(8) if table[code] >= 0.45][0] == first
    assert "amplitude_by_code_v" not in AMPLITUDE_PARAMS["vco"]


def test_amplitude_variant_known_answer():
    variant = logic_run.amplitude_variant(AMPLITUDE_PARAMS, 7)
    assert variant["vco"]["amplitude_by_code_v"][6] == pytest.approx(0.39375)
    assert variant["vco"]["tail_by_code_a"][5] == pytest.approx(7.2e-3)


def test_amplitude_variant_keeps_a_measured_current_table():
    params = {"vco": {"tail_by_code_a": [1e-3 * (code + 1) for code in range(8)],
                      "amplitude_by_code_v": [0.1] * 8, "amp_low_v": 0.4}}
    variant = logic_run.amplitude_variant(params, 2)
    assert variant["vco"]["tail_by_code_a"][7] == pytest.approx(8e-3)
    assert variant["vco"]["amplitude_by_code_v"][2] == pytest.approx(0.42)
    assert variant["vco"]["amplitude_by_code_v"][1] == pytest.approx(0.35)


def test_amplitude_variant_needs_a_step():
    params = {"vco": {"amplitude_v": 0.5, "tail_a": 6e-3, "tail_step": 1.0}}
    with pytest.raises(logic_run.LogicRunError):
        logic_run.amplitude_variant(params, 7)


def test_amplitude_variant_needs_a_current():
    with pytest.raises(logic_run.LogicRunError, match="tail"):
        logic_run.amplitude_variant({"vco": {"amplitude_v": 0.5}}, 3)


# reach_variant and reach_start_hz

def reach_params():
    volts = [0.3, 0.35, 0.45, 0.55, 0.65, 0.75, 0.8]
    bands = [[10.0e9 + 0.3e9 * band + 1.0e9 * (volt - 0.55) for volt in volts] for band in range(8)]
    return {"vco": {"vtune_v": volts, "freq_hz": bands}}


def test_reach_variant_cuts_only_the_upper_half():
    params = reach_params()
    variant = logic_run.reach_variant(params, 0.4)
    band = variant["vco"]["freq_hz"][4]
    assert band[:4] == params["vco"]["freq_hz"][4][:4]
    assert band[5] == pytest.approx(11.2e9 + 0.4 * 0.2e9)
    assert band[6] == pytest.approx(11.2e9 + 0.4 * 0.25e9)
    assert params["vco"]["freq_hz"][4][5] == pytest.approx(11.4e9)


@pytest.mark.parametrize("share", [0.0, 1.0, -0.4])
def test_reach_variant_needs_a_share_inside_one(share):
    with pytest.raises(logic_run.LogicRunError):
        logic_run.reach_variant(reach_params(), share)


def test_reach_start_counts_the_margin_at_the_high_end():
    variant = logic_run.reach_variant(reach_params(), 0.4)
    hz = logic_run.reach_start_hz(variant)
    assert hz == pytest.approx(11.28e9 / 32 * 1280 / 1283)
    assert 32 * hz * 1283 / 1280 == pytest.approx(11.28e9)


def test_reach_start_outside_the_table_fails():
    params = reach_params()
    params["vco"]["vtune_v"] = [0.3, 0.35, 0.45, 0.55, 0.6, 0.65, 0.7]
    with pytest.raises(logic_run.LogicRunError, match="outside"):
        logic_run.reach_start_hz(params)


# run

def test_run_of_a_failing_program_fails(tmp_path):
    with pytest.raises(logic_run.LogicRunError, match="exit 3"):
        logic_run.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "fail.log", tmp_path)
    assert (tmp_path / "fail.log").exists()


# unknown_outputs

RESET_TEXT = """\
logic_reset_tb: reset with reference, 0 unknown
  1 us after release with reference: gate_en is x
logic_reset_tb: 1 us after release with reference, 1 unknown
  reset without reference: band is xxx
  reset without reference: lor is z
logic_reset_tb: reset without reference, 2 unknown
logic_reset_tb: 1 us after release without reference, 0 unknown
logic_reset_tb: unknown outputs 3 over 4 samples
logic_reset_tb: end
"""


def test_unknown_outputs_known_answer():
    assert logic_reset_run.unknown_outputs(RESET_TEXT) == 3


def test_unknown_outputs_without_end_fails():
    with pytest.raises(logic_reset_run.ResetRunError, match="end"):
        logic_reset_run.unknown_outputs(RESET_TEXT.replace("logic_reset_tb: end\n", ""))


def test_unknown_outputs_with_a_garbled_line_fails():
    text = RESET_TEXT.replace("2 unknown", "two unknown")
    with pytest.raises(logic_reset_run.ResetRunError, match="garbled"):
        logic_reset_run.unknown_outputs(text)


def test_unknown_outputs_that_do_not_add_up_fail():
    text = RESET_TEXT.replace("unknown outputs 3", "unknown outputs 0")
    with pytest.raises(logic_reset_run.ResetRunError, match="add up"):
        logic_reset_run.unknown_outputs(text)


def test_unknown_outputs_with_a_missing_sample_fail():
    text = RESET_TEXT.replace("logic_reset_tb: reset with reference, 0 unknown\n", "")
    with pytest.raises(logic_reset_run.ResetRunError, match="samples"):
        logic_reset_run.unknown_outputs(text)


def test_unknown_outputs_without_total_fail():
    text = RESET_TEXT.replace("logic_reset_tb: unknown outputs 3 over 4 samples\n", "")
    with pytest.raises(logic_reset_run.ResetRunError, match="total"):
        logic_reset_run.unknown_outputs(text)


# band_references

def test_band_references_known_answer():
    refs = logic_run.band_references(reach_params())
    assert refs["rail0_hz"] == pytest.approx(10.0e9 / 32)
    assert refs["rail7_hz"] == pytest.approx(12.1e9 / 32)
    assert refs["manual_hz"] == pytest.approx(10.9e9 / 32)
    assert refs["nearest_hz"] == pytest.approx(11.05e9 / 32)
    assert refs["band0_hz"] == pytest.approx((10.0e9 + 0.68 * 0.3e9) / 32)


def test_band_references_need_rising_bands():
    params = reach_params()
    params["vco"]["freq_hz"][5], params["vco"]["freq_hz"][6] = params["vco"]["freq_hz"][6], params["vco"]["freq_hz"][5]
    with pytest.raises(logic_run.LogicRunError, match="rising"):
        logic_run.band_references(params)


def test_band_references_need_eight_bands():
    params = reach_params()
    params["vco"]["freq_hz"] = params["vco"]["freq_hz"][:7]
    with pytest.raises(logic_run.LogicRunError, match="8 bands"):
        logic_run.band_references(params)


def test_fitted_parameters_name_their_generator():
    import json
    params = json.loads((Path(ROOT) / "tests" / "cases" / "model_params_tt_fitted.json").read_text())
    assert "benches/model_run.py" in params["note"] and params["corner"] == "tt"
    assert logic_run.DEFAULT_PARAMS.name == "model_params_tt_fitted.json"
