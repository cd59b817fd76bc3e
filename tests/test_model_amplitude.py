"""Amplitude fit tests"""

import json
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import fit  # noqa: E402

CASES = os.path.join(HERE, "cases")
NAMES = ["v(xosc.ti_p)", "v(xosc.ti_n)", "v(xosc.tq_p)", "v(xosc.tq_n)", "tail", "v(amp_low)", "v(amp_high)",
         "v(vdd)", "v(tail_code0)", "v(tail_code1)", "v(tail_code2)"]
STEP = 2.5e-12
FREQ = 10e9
DELAY = 1.5e-9
VDD = 1.2


def table(name):
    with open(os.path.join(CASES, "amplitude_tables.json")) as handle:
        return json.load(handle)[name]


# slot lengths in ns: long around code 4, where amp_low first reads high, and uniform
AROUND_FOUR = (5, 3, 3, 8, 10, 10, 3, 3)
UNIFORM = (10,) * 8


def write_run(folder, case, lengths=AROUND_FOUR, stop=None):
    """amp.dat as the amplitude deck writes it, from a case's table and the slot lengths."""
    ends = np.cumsum(lengths) * 1e-9
    stop = ends[-1] if stop is None else stop
    t = np.arange(0, stop + STEP / 2, STEP)
    slot = np.minimum(np.searchsorted(ends[:-1], t, side="right"), fit.CODES - 1)
    driven = np.array(case.get("driven", list(range(fit.CODES))))[slot]
    starts = np.concatenate(([0.0], ends[:-1]))

    # swing settling 0.3 ns after each step, from a start-up of 0.5 ns
    amplitude = np.array(case["amplitude_v"])[slot]
    before = np.where(slot > 0, np.array(case["amplitude_v"])[np.maximum(slot - 1, 0)], 0.0)
    age = t - starts[slot]
    tau = np.where(slot > 0, 0.3e-9, 0.5e-9)
    amplitude = amplitude + (before - amplitude) * np.exp(-age / tau)
    phase = 2 * np.pi * FREQ * t
    sides = [1.8 + amplitude * np.sin(phase), 1.8 - amplitude * np.sin(phase),
             1.8 + amplitude * np.cos(phase), 1.8 - amplitude * np.cos(phase)]
    tail = np.array(case["tail_a"])[slot]

    flags = []
    for key in ("amp_low_code", "amp_high_code"):
        code = case[key]
        rise = np.inf if code is None else starts[code] + case.get("delay_s", DELAY)
        flags.append(np.where(t >= rise, VDD, 0.0))
    bits = [np.where((driven >> bit) & 1, VDD, 0.0) for bit in range(3)]
    columns = [t, *sides, tail, *flags, np.full(t.shape, VDD), *bits]
    header = " time " + " ".join(NAMES) + "\n"
    with open(os.path.join(folder, "amp.dat"), "w") as handle:
        handle.write(header)
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")


@pytest.mark.parametrize("lengths", [AROUND_FOUR, UNIFORM])
def test_a_rising_table_is_read_back(tmp_path, lengths):
    case = table("rising")
    write_run(tmp_path, case, lengths)
    result = fit.reduce_amplitude(str(tmp_path))
    assert result["amplitude_v"] == pytest.approx(case["amplitude_v"], rel=0.01)
    assert result["tail_a"] == pytest.approx(case["tail_a"], rel=1e-3)

    # amp_low between codes 3 and 4, amp_high between 5 and 6, each flag 1.5 ns after its step
    assert result["amp_low_v"] == pytest.approx((0.441 + 0.498) / 2, rel=0.01)
    assert result["amp_high_v"] == pytest.approx((0.556 + 0.617) / 2, rel=0.01)
    assert result["amp_low_seen"] == 1 and result["amp_high_seen"] == 1
    assert result["detector_delay_s"] == pytest.approx(DELAY, abs=0.05e-9)
    assert 0.5e-9 < result["startup_s"] < 3e-9
    assert fit.calibrated_code(result) == 4


def test_a_flag_after_a_short_slot_fails(tmp_path):
    # amp_low due at code 4 but 3.5 ns late, so it rises in code 5's slot after one of 3 ns
    case = dict(table("rising"), delay_s=3.5e-9)
    write_run(tmp_path, case, (5, 3, 3, 8, 3, 10, 10, 3))
    with pytest.raises(fit.FitError, match="amp_low rose in the slot of tail code 5"):
        fit.reduce_amplitude(str(tmp_path))


def test_a_slot_shorter_than_the_reads_fails(tmp_path):
    write_run(tmp_path, table("rising"), (5, 3, 3, 8, 10, 10, 2, 3))
    with pytest.raises(fit.FitError, match="slot of tail code 6 lasts 2.00 ns"):
        fit.reduce_amplitude(str(tmp_path))


def test_a_code_still_moving_at_the_end_of_its_slot_fails(tmp_path):
    case = table("rising")
    write_run(tmp_path, case)
    path = tmp_path / "amp.dat"
    lines = path.read_text().splitlines()
    header, rows = lines[0], np.loadtxt(lines[1:])
    # code 3's last nanosecond 5 % above the one before
    late = (rows[:, 0] > 18.2e-9) & (rows[:, 0] < 18.9e-9)
    rows[late, 1:5] = 1.8 + (rows[late, 1:5] - 1.8) * 1.05
    with open(path, "w") as handle:
        handle.write(header + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    with pytest.raises(fit.FitError, match="tail code 3: the amplitude still moves"):
        fit.reduce_amplitude(str(tmp_path))


def test_flags_that_never_set_lie_above_the_top_code(tmp_path):
    write_run(tmp_path, table("rising_no_flags"))
    result = fit.reduce_amplitude(str(tmp_path))
    assert result["amp_low_seen"] == 0 and result["amp_low_v"] > result["amplitude_v"][-1]
    assert fit.calibrated_code(result) == 7


@pytest.mark.parametrize("name", ["flat", "falling"])
def test_a_code_that_does_not_raise_the_amplitude_fails(tmp_path, name):
    write_run(tmp_path, table(name))
    with pytest.raises(fit.AmplitudeError) as caught:
        fit.reduce_amplitude(str(tmp_path))
    fallback = fit.amplitude_fallback(caught.value)
    assert "does not set the amplitude" in fallback["fault"]
    assert len(fallback["amplitude_v"]) == fit.CODES
    assert fallback["amp_low_v"] == fit.AMP_DESIGN_LOW and fallback["amp_low_seen"] == 0


def test_a_slot_on_the_wrong_code_fails(tmp_path):
    write_run(tmp_path, table("missing_code"))
    with pytest.raises(fit.FitError, match="drove tail codes 0 1 2 3 4 6 7"):
        fit.reduce_amplitude(str(tmp_path))


def test_a_missing_code_fails():
    case = table("rising")
    rows = [{"code": code, "amplitude_v": volts, "tail_a": amps, "start_s": 0.0}
            for code, (volts, amps) in enumerate(zip(case["amplitude_v"], case["tail_a"])) if code != 5]
    with pytest.raises(fit.FitError, match="no amplitude at tail code 5"):
        fit.fit_amplitude(rows, {"amp_low": None, "amp_high": None}, 1e-9)


def test_a_run_cut_short_fails(tmp_path):
    write_run(tmp_path, table("rising"), stop=20e-9)
    with pytest.raises(fit.FitError, match="not 0 to 7 in turn"):
        fit.reduce_amplitude(str(tmp_path))


def test_a_flag_that_falls_again_fails(tmp_path):
    case = dict(table("rising"))
    write_run(tmp_path, case)
    path = tmp_path / "amp.dat"
    lines = path.read_text().splitlines()
    row = lines[-10].split()
    row[6] = "0.0"
    lines[-10] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError, match="fell again"):
        fit.reduce_amplitude(str(tmp_path))
