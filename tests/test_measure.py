"""Measurement function tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

PERIOD = 3.2e-9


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


def test_crossings_bad_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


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


def test_phase_errors_too_few():
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.phase_errors([0.0], [1e-12, 3.2e-9])


# worst_abs

def test_worst_abs_both_orders():
    assert measure.worst_abs([3.0, -5.0]) == (5.0, -5.0)
    assert measure.worst_abs([-5.0, 3.0]) == (5.0, -5.0)
    assert measure.worst_abs([5.0, -3.0]) == (5.0, 5.0)
    assert measure.worst_abs([-3.0, 5.0]) == (5.0, 5.0)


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
