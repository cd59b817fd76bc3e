"""Trim rule"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import trim_rule  # noqa: E402


def test_count_at_target():
    assert trim_rule.window_count(10e9) == 1280
    assert trim_rule.window_count(10e9 * 1281 / 1280) == 1281
    assert trim_rule.window_count(5e9) == 640


def test_mid_count_is_a_scaled_short_count():
    # 1279.9 eighths: a 40-cycle count reads 1279, two 20-cycle halves 2 * 639
    frequency = 1279.9 / trim_rule.EIGHTHS_PER_HZ
    assert trim_rule.window_count(frequency) == 1279
    assert trim_rule.mid_count(frequency) == 1278
    assert trim_rule.mid_count(10e9) == 1280
    with pytest.raises(trim_rule.TrimError):
        trim_rule.mid_count(-1.0)


def test_reach_preset_toward_target():
    assert trim_rule.reach_preset(1280) == trim_rule.PRESET_HIGH
    assert trim_rule.reach_preset(1279) == trim_rule.PRESET_HIGH
    assert trim_rule.reach_preset(1281) == trim_rule.PRESET_LOW


@pytest.mark.parametrize("slope, code", [
    (10, 3), (19, 3), (20, 2), (25, 2), (26, 1), (36, 1), (37, 0), (39, 0), (64, 0),
])
def test_trim_codes(slope, code):
    # nominal 32: ratios 1.625, 1.25 and 0.875 split the codes
    assert trim_rule.trim_code(1270, 1270 + slope) == code
    assert trim_rule.trim_code(1270 + slope, 1270) == code


def test_review_figures():
    # 38.9 counts at tt gives trim 0, 10.5 counts at ss_hot trim 3
    assert trim_rule.trim_code(1250, 1289) == 0
    assert trim_rule.trim_code(1275, 1285) == 3


def test_from_frequencies():
    gain = 1.25e9
    f_mid = 9.99e9
    trim, mid, end, preset = trim_rule.trim_from_frequencies(f_mid, f_mid - 0.2 * gain, f_mid + 0.2 * gain)
    assert preset == trim_rule.PRESET_HIGH
    assert (mid, end) == (1278, 1310)
    assert trim == 1
    trim, mid, end, preset = trim_rule.trim_from_frequencies(10.02e9, 10.02e9 - 0.2 * 0.4e9, 10.3e9)
    assert preset == trim_rule.PRESET_LOW
    assert (mid, end) == (1282, 1272)
    assert trim == 3

    # 10.01 GHz counts 1281 over 40 cycles but 1280 as the mid count, so the reach goes up
    _, mid, _, preset = trim_rule.trim_from_frequencies(10.01e9, 9.9e9, 10.2e9)
    assert (mid, preset) == (1280, trim_rule.PRESET_HIGH)


@pytest.mark.parametrize("bad", [None, "1280", 1280.0, -1, 4096, True])
def test_garbled_counts_fail(bad):
    with pytest.raises(trim_rule.TrimError):
        trim_rule.trim_code(bad, 1280)
    with pytest.raises(trim_rule.TrimError):
        trim_rule.trim_code(1280, bad)


@pytest.mark.parametrize("bad", [None, 0, -1e9, float("nan"), float("inf"), "1e10"])
def test_garbled_frequency_fails(bad):
    with pytest.raises(trim_rule.TrimError):
        trim_rule.window_count(bad)


def test_reach_turn_frequency_splits_the_mid_counts():
    turn = trim_rule.reach_turn_frequency()
    assert turn == pytest.approx(1282 / trim_rule.EIGHTHS_PER_HZ)
    assert trim_rule.reach_preset(trim_rule.mid_count(turn * (1 - 1e-9))) == trim_rule.PRESET_HIGH
    assert trim_rule.reach_preset(trim_rule.mid_count(turn * (1 + 1e-9))) == trim_rule.PRESET_LOW
