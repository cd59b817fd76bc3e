"""Model fit and lock point tests"""

import json
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import fit  # noqa: E402
import loop_linear  # noqa: E402

CASES = os.path.join(HERE, "cases")


def lc_points(common=1 / 10e9 ** 2, per_band=-0.023 * 2 / 10e9 ** 2, cubic=(-2.0e-21, 1.0e-21, 3.0e-21)):
    def freq(band, vtune):
        offset = vtune - 0.55
        value = common + per_band * band + sum(c * offset ** (k + 1) for k, c in enumerate(cubic))
        return 1 / math.sqrt(value)
    return freq


def test_fit_tuning_recovers_the_lc_table():
    freq = lc_points()
    measured = [[band, vtune, freq(band, vtune)] for band, vtune in fit.OSC_SURVEY]
    table, lc = fit.fit_tuning(measured)
    assert len(table) == 8 and all(len(row) == 7 for row in table)
    for band in (0, 3, 4, 7):
        for index, vtune in enumerate(fit.VOLTAGES):
            # exact on the measured points, within 3 MHz between them
            tolerance = 1e-9 if (band, vtune) in fit.OSC_SURVEY else 3e6 / 10e9
            assert table[band][index] == pytest.approx(freq(band, vtune), rel=tolerance)
        assert all(b > a for a, b in zip(table[band], table[band][1:]))
    assert lc["residual_hz"] < 1.0


def test_fit_tuning_residual_shows_a_bad_point():
    freq = lc_points()
    measured = [[band, vtune, freq(band, vtune)] for band, vtune in fit.OSC_SURVEY]
    measured[fit.OSC_SURVEY.index((7, 0.35))][2] += 20e6
    _, lc = fit.fit_tuning(measured)
    assert 2e6 < lc["residual_hz"] < 20e6


def test_fit_tuning_needs_enough_points():
    freq = lc_points()
    measured = [[4, vtune, freq(4, vtune)] for vtune in (0.30, 0.45, 0.55, 0.65, 0.80)]
    with pytest.raises(fit.FitError):
        fit.fit_tuning(measured)


def test_fit_tuning_rejects_bands_running_backwards():
    freq = lc_points()
    measured = [[7 - band, vtune, freq(band, vtune)] for band, vtune in fit.OSC_SURVEY]
    with pytest.raises(fit.FitError):
        fit.fit_tuning(measured)


def filter_admittances(r1, c1, c2, r3, c3):
    freq = np.logspace(5, 9, 81)
    s = 2j * np.pi * freq
    short = np.full(freq.shape, 1 / r3, dtype=complex)
    drive = s * c2 + s * c1 / (1 + s * r1 * c1) + short
    tune = 1 / r3 + s * c3
    return freq, drive, short, tune


def test_fit_filter_known_answer():
    values = dict(r1=1.8e3, c1=130e-12, c2=3.75e-12, r3=2.0e3, c3=5e-15)
    result = fit.fit_filter(*filter_admittances(**values))
    for name, value in values.items():
        assert result[name] == pytest.approx(value, rel=0.01), name
    assert result["fit_residual"] < 1e-6


def test_fit_filter_tells_half_r1():
    result = fit.fit_filter(*filter_admittances(0.9e3, 130e-12, 3.75e-12, 2.0e3, 0.0))
    assert result["r1"] == pytest.approx(0.9e3, rel=0.01)


def test_fit_filter_rejects_noise():
    freq = np.logspace(5, 9, 81)
    noise = np.random.default_rng(1).normal(size=freq.size) * 1e-9 + 0j
    with pytest.raises(fit.FitError):
        fit.fit_filter(freq, noise, noise + 1e-3, noise)


def test_lock_window_between_last_in_and_first_out():
    samples = [(30e-12 * k, k < 5) for k in range(1, 10)]
    assert fit.window_from_samples(samples) == pytest.approx(135e-12)
    assert fit.window_from_samples(samples[::-1]) == pytest.approx(135e-12)


@pytest.mark.parametrize("samples", [
    [(30e-12, True), (60e-12, True)],
    [(30e-12, False), (60e-12, False)],
    [(30e-12, True), (60e-12, False), (90e-12, True)],
])
def test_lock_window_fails_without_a_clean_edge(samples):
    with pytest.raises(fit.FitError):
        fit.window_from_samples(samples)


def square(t, period, delay, high=1.0):
    return np.where(((t - delay) % period) < period / 2, high, 0.0)


def test_stage_delay_known_answer():
    t = np.arange(0, 50e-9, 1e-12)
    source = square(t, 100e-12, 0.0) - 0.5
    output = square(t, 200e-12, 30e-12) - 0.5
    assert fit.stage_delay(t, source, output, 0.0, 0.0) == pytest.approx(30e-12, abs=2e-12)
    output = square(t, 200e-12, 60e-12) - 0.5
    assert fit.stage_delay(t, source, output, 0.0, 0.0) == pytest.approx(60e-12, abs=2e-12)


def test_stage_delay_needs_edges():
    t = np.arange(0, 50e-9, 1e-12)
    with pytest.raises(fit.FitError):
        fit.stage_delay(t, square(t, 100e-12, 0.0) - 0.5, np.zeros_like(t) - 0.5, 0.0, 0.0)


def test_quadrature_lag_reads_the_order():
    t = np.arange(0, 3e-9, 1e-12)
    i = np.sin(2 * np.pi * 10e9 * t)
    q_lagging = np.sin(2 * np.pi * 10e9 * t - np.pi / 2)
    q_leading = np.sin(2 * np.pi * 10e9 * t + np.pi / 2)
    assert fit.quadrature_lag(t, i, q_lagging, 1e-9) == pytest.approx(0.25, abs=0.01)
    assert fit.quadrature_lag(t, i, q_leading, 1e-9) == pytest.approx(0.75, abs=0.01)


def test_read_columns_checks_the_file(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time a b\n" + "".join(f" {k}e-9 {k} {2 * k}\n" for k in range(20)))
    t, data = fit.read_columns(str(good), ["a", "b"])
    assert data["b"][3] == pytest.approx(6)
    with pytest.raises(fit.FitError):
        fit.read_columns(str(good), ["b", "a"])
    with pytest.raises(fit.FitError):
        fit.read_columns(str(tmp_path / "missing.dat"), ["a", "b"])
    with pytest.raises(fit.FitError):
        fit.read_columns(os.path.join(CASES, "model_garbled.dat"), ["a", "b"])


def test_check_params_refuses_a_missing_number():
    params = json.load(open(os.path.join(CASES, "model_params_tt.json")))
    fit.check_params(params)
    params["pump"]["static_offset_s"] = float("nan")
    with pytest.raises(fit.FitError):
        fit.check_params(params)
    params["pump"]["static_offset_s"] = None
    with pytest.raises(fit.FitError):
        fit.check_params(params)


# Lock points from params.json

def lc_table(gain_scale=1.0):
    freq = lc_points(cubic=(-2.0e-21 * gain_scale, 0.0, 0.0))
    return [[freq(band, vtune) for vtune in fit.VOLTAGES] for band in range(8)], freq


def test_pchip_keeps_a_line_and_a_step_shape():
    x = [0.3, 0.45, 0.55, 0.65, 0.8]
    line = [2 * value + 1 for value in x]
    assert loop_linear.pchip(x, line, 0.5) == pytest.approx(2.0)
    assert loop_linear.pchip(x, line, 0.7, derivative=True) == pytest.approx(2.0)
    step = [0.0, 0.0, 1.0, 1.0, 1.0]
    values = [loop_linear.pchip(x, step, at) for at in np.linspace(0.3, 0.8, 101)]
    assert min(values) >= -1e-12 and max(values) <= 1 + 1e-12
    assert all(b >= a - 1e-12 for a, b in zip(values, values[1:]))
    with pytest.raises(ValueError):
        loop_linear.pchip(x, line, 0.9)


def test_tuning_reach_and_gain():
    table, freq = lc_table()
    tuning = loop_linear.Tuning(fit.VOLTAGES, table)
    target = freq(4, 0.62)
    assert tuning.reach(4, target) == pytest.approx(0.62, abs=1e-6)
    step = 1e-4
    slope = (freq(4, 0.62 + step) - freq(4, 0.62 - step)) / (2 * step)
    assert tuning.gain(4, 0.62) == pytest.approx(slope, rel=1e-4)
    assert tuning.reach(4, 20e9) is None


def test_choose_trim_follows_the_slope():
    table, _ = lc_table()
    tuning = loop_linear.Tuning(fit.VOLTAGES, table)
    target = tuning.frequency(4, 0.62)
    _, slope = loop_linear.choose_trim(tuning, 4, target, 30.0)
    # The slope is counted from the mid preset to the window end toward the target
    expected = 1280 * abs(tuning.frequency(4, 0.75) - tuning.frequency(4, 0.55)) / target
    assert slope == pytest.approx(expected, rel=1e-9)
    assert loop_linear.choose_trim(tuning, 4, target, slope)[0] == 1
    assert loop_linear.choose_trim(tuning, 4, target, 1.75 * slope)[0] == 3
    assert loop_linear.choose_trim(tuning, 4, target, 0.75 * slope)[0] == 0
    assert loop_linear.choose_trim(tuning, 4, target, 1.5 * slope)[0] == 2
    # the codes step 0.75, 1.0, 1.5 and 1.75, so 1.3 is nearer 1.5 and 1.2 nearer 1.0
    assert loop_linear.choose_trim(tuning, 4, target, 1.3 * slope)[0] == 2
    assert loop_linear.choose_trim(tuning, 4, target, 1.2 * slope)[0] == 1
    # Below the middle the end is the low one
    low_target = tuning.frequency(4, 0.40)
    _, low_slope = loop_linear.choose_trim(tuning, 4, low_target, 30.0)
    expected = 1280 * abs(tuning.frequency(4, 0.55) - tuning.frequency(4, 0.35)) / low_target
    assert low_slope == pytest.approx(expected, rel=1e-9)


def test_worst_bandwidth_in_both_orders():
    assert loop_linear.worst_bandwidth([5.0, 3.0, 9.0]) == 3.0
    assert loop_linear.worst_bandwidth([9.0, 3.0, 5.0]) == 3.0
    assert loop_linear.worst_bandwidth([3.5, 10.8]) == 10.8
    assert loop_linear.worst_bandwidth([10.8, 3.5]) == 10.8
    assert loop_linear.worst_bandwidth([5.0, 9.5, 4.2]) == 4.2


def test_lock_points_from_the_committed_params():
    params = loop_linear.read_params(os.path.join(CASES, "model_params_tt.json"))
    points = loop_linear.lock_points_from_params(params, 30.0)
    assert {point["target"] for point in points} == set(loop_linear.TARGETS)
    for point in points:
        assert loop_linear.LOCK_WINDOW[0] <= point["vtune"] <= loop_linear.LOCK_WINDOW[1]
        assert point["kvco"] > 0


def test_twice_the_pump_moves_the_bandwidth():
    params = loop_linear.read_params(os.path.join(CASES, "model_params_tt.json"))
    base = loop_linear.lock_points_from_params(params, 30.0)
    params["pump"]["icp_up_a"] *= 2
    params["pump"]["icp_dn_a"] *= 2
    doubled = loop_linear.lock_points_from_params(params, 30.0)
    for before, after in zip(base, doubled):
        assert after["crossover_mhz"] > 1.5 * before["crossover_mhz"]


def test_read_params_refuses_a_missing_key(tmp_path):
    params = json.load(open(os.path.join(CASES, "model_params_tt.json")))
    del params["filter"]["r3"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(loop_linear.ParamsError):
        loop_linear.read_params(str(path))
    with pytest.raises(loop_linear.ParamsError):
        loop_linear.read_params(str(tmp_path / "missing.json"))


def test_no_lock_point_fails():
    params = loop_linear.read_params(os.path.join(CASES, "model_params_tt.json"))
    params["vco"]["freq_hz"] = [[f * 1.5 for f in row] for row in params["vco"]["freq_hz"]]
    with pytest.raises(loop_linear.ParamsError):
        loop_linear.lock_points_from_params(params, 30.0)


def test_slope_search_centres_the_bandwidth():
    params = loop_linear.read_params(os.path.join(CASES, "model_params_tt.json"))
    slope, score = loop_linear.search_slope([params], np.arange(10.0, 81.0, 1.0))
    assert slope == int(slope)
    centre = math.sqrt(40.0)
    chosen = [point["bandwidth_mhz"] for point in loop_linear.lock_points_from_params(params, slope)]
    assert max(abs(math.log(value / centre)) for value in chosen) == pytest.approx(score, abs=1e-6)
    for other in (slope - 5, slope + 5):
        bandwidths = [point["bandwidth_mhz"] for point in loop_linear.lock_points_from_params(params, other)]
        assert max(abs(math.log(value / centre)) for value in bandwidths) >= score - 1e-9


def quadratic_band(band, vtune):
    """A band 200 MHz above the one below, 0.9 GHz/V at mid window, bending by 0.8 GHz/V^2."""
    offset = vtune - 0.55
    return 9.2e9 + 0.2e9 * band + 0.9e9 * offset + 0.8e9 * offset ** 2


def survey(freq=quadratic_band):
    return [[band, vtune, freq(band, vtune)] for band, vtune in fit.OSC_SURVEY]


def test_lockable_bands_from_the_reach_levels():
    # band b spans 9.2 + 0.2 b - 0.152 to + 0.212 GHz between 0.35 and 0.75 V
    assert fit.lockable_bands(survey()) == [2, 3, 4, 5]
    needed = fit.gain_points(survey())
    assert needed == [(band, level) for band in (2, 3, 5) for level in (0.45, 0.55, 0.65)]


def test_a_band_missing_from_the_survey_fails():
    points = [point for point in survey() if not (point[0] == 6 and point[1] == 0.35)]
    with pytest.raises(fit.FitError, match="band 6 has no run at 0.35"):
        fit.lockable_bands(points)


def test_bands_out_of_order_fail():
    points = survey(lambda band, vtune: quadratic_band(7 - band, vtune))
    with pytest.raises(fit.FitError, match="not above"):
        fit.lockable_bands(points)


def test_band_gains_are_exact_on_a_quadratic():
    measured = survey() + [[band, level, quadratic_band(band, level)] for band, level in fit.gain_points(survey())]
    gains = fit.band_gains(measured)
    assert [entry["band"] for entry in gains] == [2, 3, 4, 5]
    for entry in gains:
        for vtune, kvco in zip(entry["kvco_vtune_v"], entry["kvco_hz_v"]):
            assert kvco == pytest.approx(0.9e9 + 1.6e9 * (vtune - 0.55), rel=1e-6)


def test_band_gains_need_every_level_of_a_band_that_can_lock():
    measured = survey() + [[band, level, quadratic_band(band, level)] for band, level in fit.gain_points(survey())
                           if (band, level) != (3, 0.65)]
    with pytest.raises(fit.FitError, match="band 3 can lock but has no run at 0.65"):
        fit.band_gains(measured)


def measured_params():
    """The committed parameters with the quadratic bands measured and fitted."""
    params = json.load(open(os.path.join(CASES, "model_params_tt.json")))
    measured = survey() + [[band, level, quadratic_band(band, level)] for band, level in fit.gain_points(survey())]
    params["vco"]["freq_hz"] = [[quadratic_band(band, vtune) for vtune in fit.VOLTAGES] for band in range(8)]
    params["vco"]["band_gains"] = fit.band_gains(measured)
    return params


def test_lock_points_take_the_measured_gain():
    params = measured_params()
    points = loop_linear.lock_points_from_params(params, 30.0)
    assert {point["band"] for point in points} == {2, 3, 4, 5}
    for point in points:
        assert point["kvco"] == pytest.approx(0.9e9 + 1.6e9 * (point["vtune"] - 0.55), abs=0.02e9)


def test_a_band_that_can_lock_without_a_measured_gain_fails():
    params = measured_params()
    params["vco"]["band_gains"] = [entry for entry in params["vco"]["band_gains"] if entry["band"] != 3]
    with pytest.raises(loop_linear.ParamsError, match="band 3 can lock"):
        loop_linear.lock_points_from_params(params, 30.0)


def test_read_windows_sit_at_the_run_end():
    t = np.arange(0, 5e-9 + 1e-13, 2e-12)
    read, check = fit.read_windows(t, 4, 0.55)
    assert read == pytest.approx((3.5e-9, 5e-9)) and check == pytest.approx((2e-9, 3.5e-9))
    with pytest.raises(fit.FitError, match="stopped"):
        fit.read_windows(t[t < 4e-9], 4, 0.55)


def stepped_tank(before=10.0e9, after=9.85e9, tau=2e-9, step_at=3e-9, stop=23e-9):
    """A tank voltage whose frequency moves from before to after exponentially from step_at."""
    t = np.arange(0.0, stop, 1e-12)
    late = np.clip(t - step_at, 0.0, None)
    freq = np.where(t < step_at, before, after + (before - after) * np.exp(-late / tau))
    phase = np.concatenate(([0.0], np.cumsum((freq[1:] + freq[:-1]) / 2 * np.diff(t))))
    return t, np.sin(2 * np.pi * phase)


def test_band_step_settling_known_answer():
    # 150 MHz into 5 MHz takes ln(30) time constants, plus up to the 1 ns window
    for tau in (1e-9, 2e-9):
        t, tank = stepped_tank(tau=tau)
        found = fit.band_settling(t, tank, 3e-9, band=4, after=3)
        assert math.log(30) * tau < found["settle_s"] < math.log(30) * tau + 1.0e-9
        assert found["before_hz"] == pytest.approx(10.0e9, rel=1e-4)
        assert found["after_hz"] == pytest.approx(9.85e9, rel=1e-4)


def test_band_step_settling_fails_the_wrong_way_and_unsettled():
    t, tank = stepped_tank()
    with pytest.raises(fit.FitError, match="wrong way"):
        fit.band_settling(t, tank, 3e-9, band=4, after=5)
    t, tank = stepped_tank(tau=8e-9)
    with pytest.raises(fit.FitError, match="still moves"):
        fit.band_settling(t, tank, 3e-9, band=4, after=3)
    with pytest.raises(fit.FitError):
        fit.band_settling(t[:2000], tank[:2000], 3e-9)


@pytest.mark.parametrize("leading, starts, share", [(29, 29, 1.0), (28, 29, 27 / 29), (20, 40, 0.0),
                                                     (10, 40, 0.0), (3, 4, 0.5)])
def test_directed_share_from_the_starts(leading, starts, share):
    assert fit.directed_share(leading, starts) == pytest.approx(share)


def test_directed_share_needs_starts():
    with pytest.raises(fit.FitError):
        fit.directed_share(0, 0)
    with pytest.raises(fit.FitError):
        fit.directed_share(5, 4)


def survey_result(leading, starts):
    return {"measured": [[4, 0.55, 10e9]], "drift_hz": [0.0], "amplitude_v": 0.5, "tail_a": 5e-3,
            "thermal_end": {"t_core_k": 8.0, "t_tail_k": 2.0}, "lag_end": [0.25], "i_leads_from_rest": 1,
            "directed_starts": [leading, starts]}


def test_merge_takes_the_shares_and_the_band_step():
    band_step = {"settle_s": 6e-9, "before_hz": 10.0e9, "after_hz": 9.85e9}
    order = {"ring_s": 7.5e-9, "lag_end": [0.25, 0.8, 0.26], "i_leads_after_wrong_start": 0,
             "recovered_starts": [2, 3]}
    merged = fit.merge_oscillator(order, survey_result(20, 21), survey_result(9, 9), band_step)
    assert merged["directed_starts"] == [29, 30]
    assert merged["directed_share"] == pytest.approx(28 / 30)
    assert merged["settle_s"] == 6e-9 and merged["ring_s"] == 7.5e-9
    assert merged["i_leads_after_wrong_start"] == 0 and merged["recovered_starts"] == [2, 3]


def test_merge_without_the_order_deck_takes_no_recovery():
    band_step = {"settle_s": 6e-9, "before_hz": 10.0e9, "after_hz": 9.85e9}
    merged = fit.merge_oscillator(None, survey_result(21, 21), None, band_step)
    assert merged["i_leads_after_wrong_start"] == 0 and merged["recovered_starts"] == [0, 0]
    assert merged["directed_share"] == 1.0


def range_ramps(vdd=1.2, high=1.0, low=0.2, width=0.02, current=40e-6):
    """The trim deck's output range ramps, with the sourcing pump falling to half at high and the
    sinking pump at low."""
    t = np.arange(0.0, 440e-9, 0.1e-9)
    held = np.interp(t, [0.0, 200e-9, 280e-9, 440e-9], [0.55, 0.55, vdd, 0.0])
    up = current / (1 + np.exp((held - high) / width))
    down = current / (1 + np.exp((low - held) / width))
    return t, {"v(held)": held, "i(vam_u)": up, "i(vam_d)": down}


def test_pump_range_known_answer():
    low, high = fit.pump_range(*range_ramps())
    assert low == pytest.approx(0.2, abs=2e-3)
    assert high == pytest.approx(1.0, abs=2e-3)
    low, high = fit.pump_range(*range_ramps(high=0.9, low=0.35))
    assert (low, high) == pytest.approx((0.35, 0.9), abs=2e-3)


def test_pump_range_takes_the_ramp_end_for_a_pump_that_holds():
    low, high = fit.pump_range(*range_ramps(high=2.0, low=-1.0))
    assert (low, high) == pytest.approx((0.0, 1.2), abs=1e-3)


def test_pump_range_fails_without_current_or_ramp():
    t, data = range_ramps()
    with pytest.raises(fit.FitError):
        fit.pump_range(t, dict(data, **{"i(vam_u)": -data["i(vam_u)"]}))
    with pytest.raises(fit.FitError):
        fit.pump_range(t[:1000], {key: value[:1000] for key, value in data.items()})
    with pytest.raises(fit.FitError):
        fit.pump_range(t, dict(data, **{"i(vam_d)": 0 * data["i(vam_d)"]}))
