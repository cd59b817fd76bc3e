"""Measurement function tests"""

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402

PERIOD = 3.2e-9
CASES = os.path.join(ROOT, "tests", "cases")
LOOP_VECTORS = ["v(ref_pfd)", "v(fb)", "v(vtune)", "v(vcc)", "i(vvcc)", "v(vdd)", "i(vvdd)"]


def write(path, text):
    path.write_text(text)
    return str(path)


# read_wrdata

def test_read_wrdata_with_header(tmp_path):
    path = write(tmp_path / "a.dat", " time v(a) time i(vb)\n 0 1.5 0 -2e-3\n 1e-9 2.5 1e-9 -3e-3\n")
    data = measure.read_wrdata(path, ["v(a)", "i(vb)"])
    assert data["v(a)"][1].tolist() == [1.5, 2.5]
    assert data["i(vb)"][1].tolist() == [-2e-3, -3e-3]
    assert data["i(vb)"][0].tolist() == [0, 1e-9]


def test_read_wrdata_without_header(tmp_path):
    path = write(tmp_path / "a.dat", "0 1.5 0 -2e-3\n1e-9 2.5 1e-9 -3e-3\n")
    data = measure.read_wrdata(path, ["v(a)", "i(vb)"])
    assert data["v(a)"][1].tolist() == [1.5, 2.5]
    assert data["i(vb)"][1].tolist() == [-2e-3, -3e-3]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.read_wrdata(str(tmp_path / "none.dat"), ["v(a)"])


def test_read_wrdata_wrong_columns(tmp_path):
    path = write(tmp_path / "a.dat", "0 1.5 0 -2e-3\n1e-9 2.5 1e-9\n")
    with pytest.raises(measure.MeasureError, match="row 2 has 3 columns"):
        measure.read_wrdata(path, ["v(a)", "i(vb)"])


def test_read_wrdata_too_few_vectors(tmp_path):
    path = write(tmp_path / "a.dat", "0 1.5\n1e-9 2.5\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(path, ["v(a)", "i(vb)"])


def test_read_wrdata_non_numeric(tmp_path):
    path = write(tmp_path / "a.dat", " time v(a)\n0 1.5\n1e-9 abc\n")
    with pytest.raises(measure.MeasureError, match="non-numeric"):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_wrong_names(tmp_path):
    path = write(tmp_path / "a.dat", " time v(b) time v(a)\n0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(measure.MeasureError, match="vectors"):
        measure.read_wrdata(path, ["v(a)", "v(b)"])


def test_read_wrdata_long_row(tmp_path):
    path = write(tmp_path / "a.dat", " time v(a)\n0 1.5\n1e-9 2.5 3.5\n")
    with pytest.raises(measure.MeasureError, match="row 2 has 3 columns"):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_header_of_wrong_width(tmp_path):
    path = write(tmp_path / "a.dat", " time v(a) time\n0 1.5\n1e-9 2.5\n")
    with pytest.raises(measure.MeasureError, match="header has 3 columns"):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_header_without_rows(tmp_path):
    path = write(tmp_path / "a.dat", " time v(a) time i(vb)\n")
    with pytest.raises(measure.MeasureError, match="header but no data"):
        measure.read_wrdata(path, ["v(a)", "i(vb)"])


@pytest.mark.parametrize("row", ["1e-9 nan 1e-9 -3e-3", "nan 2.5 1e-9 -3e-3", "1e-9 2.5 1e-9 inf", "1e-9 2.5 1e-9 -inf"])
def test_read_wrdata_nan_or_inf(tmp_path, row):
    path = write(tmp_path / "a.dat", f" time v(a) time i(vb)\n0 1.5 0 -2e-3\n{row}\n2e-9 2.5 2e-9 -3e-3\n")
    with pytest.raises(measure.MeasureError, match="nan or inf"):
        measure.read_wrdata(path, ["v(a)", "i(vb)"])


@pytest.mark.parametrize("name, rows", [
    ("v(a)", "0 1 0 2\n2e-9 1 1e-9 2\n1e-9 1 2e-9 2\n"),
    ("i(vb)", "0 1 0 2\n1e-9 1 2e-9 2\n2e-9 1 1e-9 2\n"),
])
def test_read_wrdata_time_backwards(tmp_path, name, rows):
    path = write(tmp_path / "a.dat", " time v(a) time i(vb)\n" + rows)
    with pytest.raises(measure.MeasureError, match=re.escape(f"time of {name} goes backwards")):
        measure.read_wrdata(path, ["v(a)", "i(vb)"])


def test_read_wrdata_keeps_repeated_time(tmp_path):
    path = write(tmp_path / "a.dat", " time v(a)\n0 0\n1e-9 0\n1e-9 1.2\n2e-9 1.2\n")
    t, v = measure.read_wrdata(path, ["v(a)"])["v(a)"]
    assert t.tolist() == [0, 1e-9, 1e-9, 2e-9]
    assert v.tolist() == [0, 0, 1.2, 1.2]


def test_read_wrdata_empty(tmp_path):
    path = write(tmp_path / "a.dat", "")
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.read_wrdata(path, ["v(a)"])


# crossings

def test_crossings_rise_and_fall():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * (t - 0.2504e-9))
    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v, 0.6, "fall")
    assert np.allclose(rise, np.array([0.2504, 1.2504, 2.2504, 3.2504]) * 1e-9, rtol=0, atol=1e-15)
    assert np.allclose(fall, np.array([0.7504, 1.7504, 2.7504, 3.7504]) * 1e-9, rtol=0, atol=1e-15)


def test_crossings_interpolates_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.crossings(t, v, 0.25, "rise").tolist() == [1.25]
    assert measure.crossings(t, v, 0.25, "fall").size == 0
    assert measure.crossings(t, 1 - v, 0.25, "fall").tolist() == [1.75]


def test_crossings_uneven_steps_and_level():
    t = np.array([0.0, 1.0, 3.0, 4.0, 7.0]) * 1e-12
    v = np.array([-0.3, -0.1, 0.5, 0.2, -0.4]) + 0.45
    rise = measure.crossings(t, v, 0.45, "rise")
    fall = measure.crossings(t, v, 0.45, "fall")
    assert rise == pytest.approx([1e-12 + 2e-12 / 6], rel=1e-12)
    assert fall == pytest.approx([5e-12], rel=1e-12)


def test_crossings_bad_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_crossings_unequal_lengths():
    with pytest.raises(measure.MeasureError, match="shape"):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


# frequency

def test_frequency_of_a_known_sine():
    t = np.arange(0, 20e-9, 2e-12)
    v = 0.6 + 0.3 * np.sin(2 * np.pi * 10.0123e9 * t + 0.7)
    assert measure.frequency(t, v, 0.6, 2e-9, 18e-9) == pytest.approx(10.0123e9, rel=1e-4)


def test_frequency_reads_only_its_window():
    t = np.arange(0, 20e-9, 2e-12)
    rate = np.where(t < 10e-9, 9.5e9, 10.5e9)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(rate[:-1] * np.diff(t))))
    v = np.sin(phase)
    assert measure.frequency(t, v, 0.0, 1e-9, 9e-9) == pytest.approx(9.5e9, rel=1e-4)
    assert measure.frequency(t, v, 0.0, 11e-9, 19e-9) == pytest.approx(10.5e9, rel=1e-4)


def test_frequency_too_few_cycles():
    t = np.arange(0, 20e-9, 2e-12)
    v = np.sin(2 * np.pi * 10e9 * t)
    with pytest.raises(measure.MeasureError, match="cycles"):
        measure.frequency(t, v, 0.0, 2e-9, 2.95e-9)
    with pytest.raises(measure.MeasureError, match="cycles"):
        measure.frequency(t, np.zeros_like(t), 0.0, 0, 20e-9)


# phase_errors

def test_phase_errors_sign_and_value():
    ref = np.arange(10) * PERIOD
    late = np.linspace(100e-12, -80e-12, 10)
    times, errors = measure.phase_errors(ref, ref + late)
    assert np.allclose(errors, late, atol=1e-18)
    assert np.allclose(times, ref)
    assert errors[0] > 0 and errors[-1] < 0


def test_phase_errors_missing_and_extra_edges():
    ref = np.arange(10) * PERIOD
    fb = ref + 50e-12
    fb = np.delete(fb, 4)
    fb = np.sort(np.append(fb, 20 * PERIOD))
    times, errors = measure.phase_errors(ref, fb)
    assert len(errors) == 9
    assert np.allclose(errors, 50e-12)
    assert 4 * PERIOD not in times


def test_phase_errors_takes_the_nearest_edge():
    ref = np.arange(6) * PERIOD
    fb = ref + 0.6 * PERIOD
    times, errors = measure.phase_errors(ref, fb)
    assert np.allclose(errors, -0.4 * PERIOD)
    assert np.allclose(times, ref[1:])


def test_phase_errors_glitch_on_ref_is_dropped():
    ref = np.sort(np.append(np.arange(8) * PERIOD, 4.3 * PERIOD))
    fb = np.arange(8) * PERIOD + 0.1 * PERIOD
    times, errors = measure.phase_errors(ref, fb)
    assert np.allclose(times, np.arange(8) * PERIOD)
    assert np.allclose(errors, 0.1 * PERIOD)


def test_phase_errors_lone_late_edge_is_dropped():
    ref = np.arange(6) * PERIOD
    fb = ref + 50e-12
    fb[-1] = ref[-1] + 0.7 * PERIOD
    times, errors = measure.phase_errors(ref, fb)
    assert np.allclose(times, ref[:-1])
    assert np.allclose(errors, 50e-12)


def test_phase_errors_too_few():
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.phase_errors([0.0], [1e-12, 3.2e-9])


# worst_abs

def test_worst_abs_both_orders():
    assert measure.worst_abs([3.0, -5.0]) == (5.0, -5.0)
    assert measure.worst_abs([-5.0, 3.0]) == (5.0, -5.0)
    assert measure.worst_abs([5.0, -3.0]) == (5.0, 5.0)
    assert measure.worst_abs([-3.0, 5.0]) == (5.0, 5.0)


def test_worst_abs_longer_runs():
    assert measure.worst_abs([2.0, -9.0, 6.0, -1.0]) == (9.0, -9.0)
    assert measure.worst_abs([-2.0, -9.0, -4.0]) == (9.0, -9.0)
    assert measure.worst_abs([-6.0, 1.0, 9.0, -4.0]) == (9.0, 9.0)
    assert measure.worst_abs([0.5]) == (0.5, 0.5)


@pytest.mark.parametrize("case, start, worst", [
    ("loop_worst_negative.dat", 120.0, -9.0),
    ("loop_worst_positive.dat", -120.0, 9.0),
])
def test_worst_phase_error_keeps_its_sign(case, start, worst):
    print(f"{case}: worst of the last 8 cycles is {worst} ps")
    data = measure.read_wrdata(os.path.join(CASES, case), LOOP_VECTORS)
    ref = measure.crossings(*data["v(ref_pfd)"], 0.6, "rise")
    fb = measure.crossings(*data["v(fb)"], 0.6, "rise")
    times, errors = measure.phase_errors(ref, fb)
    assert len(errors) == 12
    assert measure.worst_abs(errors[-8:] * 1e12) == pytest.approx((abs(worst), worst), abs=1e-6)
    assert errors[0] * 1e12 == pytest.approx(start, abs=1e-6)


@pytest.mark.parametrize("case", ["loop_worst_negative.dat", "loop_worst_positive.dat"])
def test_loop_figure_is_the_largest_magnitude(tmp_path, case):
    print(f"loop_post on the errors of {case}")
    sys.path.insert(0, CASES)
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import make_loop_cases
    import test_loop_post
    errors = make_loop_cases.CASES[case]
    stop = test_loop_post.build(tmp_path, errors)
    status, figures, _ = test_loop_post.run(tmp_path, len(errors), stop)
    assert status == 0
    assert figures["phase_error_ps"] == pytest.approx(9.0, abs=1e-3)
    assert figures["start_error_ps"] == pytest.approx(120.0, abs=1e-3)


def test_worst_abs_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst_abs([])
    with pytest.raises(measure.MeasureError):
        measure.worst_abs([1.0, float("nan")])


# settle_cycles

def test_settle_cycles():
    errors = [150, 90, -30, 19, 25, -3, 2, 1, 0, 1, 2, 3, -1, 4]
    assert measure.settle_cycles(errors, 20) == 5
    assert measure.settle_cycles(errors, 5) == 5
    assert measure.settle_cycles(errors, 2.5) == -1
    assert measure.settle_cycles([-25] + [1] * 8, 20) == 1
    assert measure.settle_cycles([1] * 8 + [-25], 20) == -1


def test_settle_cycles_on_a_decaying_ring():
    errors = 100 * np.cos(np.pi * np.arange(20)) * 0.7 ** np.arange(20)
    # |error| falls below 20 ps from cycle 5 (16.8 ps)
    assert measure.settle_cycles(errors, 20) == 5
    assert measure.settle_cycles(-errors, 20) == 5
    assert measure.settle_cycles(errors, 20, window=15) == 5
    assert measure.settle_cycles(errors, 20, window=16) == -1


def test_settle_cycles_at_the_limit():
    assert measure.settle_cycles([25.0] + [20.0] * 8, 20) == 1
    assert measure.settle_cycles([25.0] + [-20.0] * 8, 20) == 1
    assert measure.settle_cycles([25.0] + [20.001] * 8, 20) == -1


def test_settle_cycles_too_short():
    with pytest.raises(measure.MeasureError):
        measure.settle_cycles([1, 2, 3], 20)


# average_power

def test_average_power_sign_and_window():
    t = np.linspace(0, 10e-9, 11)
    v = np.full_like(t, 2.5)
    i = np.where(t < 5e-9, -0.040, -0.020)
    assert measure.average_power(t, i, v, 6e-9, 10e-9) == pytest.approx(0.050)
    assert measure.average_power(t, -i, v, 6e-9, 10e-9) == pytest.approx(-0.050)
    assert measure.average_power(t, i, v, 0, 4e-9) == pytest.approx(0.100)


def test_average_power_interpolates_window_ends():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([1.0, 1.0, 1.0])
    i = np.array([0.0, -2.0, -2.0])
    assert measure.average_power(t, i, v, 0.5, 1.5) == pytest.approx(1.75)


def test_average_power_of_a_known_sine():
    t = np.linspace(0, 10e-9, 5001)
    wave = np.sin(2 * np.pi * 1e9 * t)
    v = 2.5 + 0.1 * wave
    i = -(0.040 + 0.010 * wave)
    assert measure.average_power(t, i, v, 2e-9, 7e-9) == pytest.approx(0.1005, rel=1e-5)


def test_average_power_bad_window():
    t = np.linspace(0, 1, 5)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, -t, t, 0.5, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, -t, t, 0.6, 0.5)


# band_table and overlap

def tuning_points(mids, slopes):
    return [(band, vtune, mid + slope * (vtune - 0.55))
            for band, (mid, slope) in enumerate(zip(mids, slopes))
            for vtune in (0.3, 0.55, 0.8)]


def test_band_table_and_overlap():
    points = tuning_points([9.5, 9.7, 10.0], [0.9, 0.9, 0.7])
    table = measure.band_table(points)
    assert [row["band"] for row in table] == [0, 1, 2]
    assert [row["kvco_mhz_v"] for row in table] == pytest.approx([900, 900, 700])
    fmin, fmax, share = measure.overlap(table)
    assert fmin == pytest.approx(9.275)
    assert fmax == pytest.approx(10.175)
    assert share == pytest.approx(100 * (9.925 - 9.825) / 0.3)


def test_overlap_least_pair_in_both_orders():
    narrow_first = measure.band_table(tuning_points([9.5, 9.9, 10.1], [0.9, 0.9, 0.9]))
    narrow_last = measure.band_table(tuning_points([9.5, 9.7, 10.1], [0.9, 0.9, 0.9]))
    assert measure.overlap(narrow_first)[2] == pytest.approx(100 * 0.05 / 0.4)
    assert measure.overlap(narrow_last)[2] == pytest.approx(100 * 0.05 / 0.4)


def test_bands_sorted_by_frequency_not_code():
    points = tuning_points([10.1, 9.9, 9.5], [0.9, 0.9, 0.9])
    table = measure.band_table(reversed(points))
    assert [row["band"] for row in table] == [2, 1, 0]
    assert measure.overlap(table)[0] == pytest.approx(9.275)


def test_negative_gain_keeps_its_sign():
    table = measure.band_table(tuning_points([9.5, 9.7], [-0.9, -0.9]))
    assert [row["kvco_mhz_v"] for row in table] == pytest.approx([-900, -900])
    assert measure.overlap(table)[:2] == pytest.approx((9.275, 9.925))


def test_band_table_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.band_table(tuning_points([9.5], [0.9]))
    with pytest.raises(measure.MeasureError):
        measure.band_table([(0, 0.3, 9.3), (1, 0.3, 9.5), (1, 0.8, 9.9)])
    with pytest.raises(measure.MeasureError):
        measure.band_table([(0, 0.3, 9.3), (0, 0.8, float("nan")), (1, 0.3, 9.5), (1, 0.8, 9.9)])
