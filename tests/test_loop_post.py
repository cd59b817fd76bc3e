"""Loop bench post-processing tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "benches", "loop_post.py")
PERIOD = 3.2e-9
STEP = 10e-12
EDGE = 40e-12
FREE_PERIOD = 3.21e-9
FREE_EDGES = 3
SETTLING = [-150, -90, -40, -12] + [3] * 6
LAST = [4, -6, 3, 2, -5, 1, 0, 2]

sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import loop_post  # noqa: E402


def square(t, rising, width):
    """A 1.2 V clock with 40 ps edges rising at the given times."""
    points = []
    for start in rising:
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, 1.2),
                   (start + width - EDGE / 2, 1.2), (start + width + EDGE / 2, 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values, left=0.0, right=0.0)


def build(folder, errors_ps, counts=None, vtune_step=-0.01, stop_short=0.0):
    """Write loop.dat and probe.dat for reference edges paired with fb at the given errors."""
    ref = FREE_EDGES * FREE_PERIOD + 1e-9 + PERIOD * np.arange(len(errors_ps))
    fb_free = 1e-9 + FREE_PERIOD * np.arange(FREE_EDGES)
    fb = np.concatenate((fb_free, ref + np.array(errors_ps) * 1e-12))
    stop = ref[-1] + PERIOD / 2
    t = np.arange(0.0, stop - stop_short + STEP / 2, STEP)

    # Tank phase runs counts[k] cycles between fb edges k and k+1
    counts = [32] * (len(fb) - 1) if counts is None else counts
    cycles = np.concatenate(([0.0], np.cumsum(counts)))
    extended_fb = np.concatenate(([0.0], fb, [stop + PERIOD]))
    extended_cycles = np.concatenate(([-fb[0] / PERIOD * 32], cycles, [cycles[-1] + 32 * (stop + PERIOD - fb[-1]) / PERIOD]))
    phase = np.interp(t, extended_fb, extended_cycles)
    tank = np.sin(2 * np.pi * (phase + 0.25))

    # vtune holds until the first pair, then moves by vtune_step a cycle for four cycles
    vtune = 0.55 + vtune_step * np.clip((t - ref[0]) / PERIOD, 0, 4)
    columns = [square(t, ref, PERIOD / 2), square(t, fb, PERIOD / 2), vtune,
               np.full_like(t, 2.5), np.full_like(t, -0.02), np.full_like(t, 1.2), np.full_like(t, -0.005)]
    names = ["v(ref_pfd)", "v(fb)", "v(vtune)", "v(vcc)", "i(vvcc)", "v(vdd)", "i(vvdd)"]
    write(folder / "loop.dat", t, names, columns)
    write(folder / "probe.dat", t, ["tank", "v(xtop.vcp)", "v(xtop.up)", "v(xtop.dn)"],
          [tank, vtune, np.zeros_like(t), np.zeros_like(t)])
    return stop


def write(path, t, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(f"time {name}" for name in names) + "\n")
        for row in range(len(t)):
            handle.write(" ".join(f"{t[row]:.6e} {column[row]:.6e}" for column in columns) + "\n")


def run(folder, cycles, stop):
    command = [sys.executable, SCRIPT, str(folder), "--cycles", str(cycles), "--stop", f"{stop:.9e}"]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout


def test_known_answers(tmp_path):
    errors = SETTLING + LAST
    stop = build(tmp_path, errors)
    status, figures, _ = run(tmp_path, len(errors), stop)
    assert status == 0
    assert figures == pytest.approx({
        "start_error_ps": 150.0,
        "phase_error_ps": 6.0,
        "phase_error_signed_ps": -6.0,
        "static_offset_ps": 0.125,
        "fb_period_ns": 3.21,
        "divide_count": 32,
        "correction_sign": 1,
        "lock_cycles": 3,
        "vtune_final_v": 0.51,
        "power_mw": 56.0,
    }, abs=2e-3)

    # Check the plotting table
    rows = (tmp_path / "phase_errors.csv").read_text().splitlines()
    assert rows[0] == "cycle,time_ns,error_ps"
    assert len(rows) == len(errors) + 1
    assert float(rows[2].split(",")[2]) == pytest.approx(-90.0, abs=1e-3)


def test_worst_keeps_its_sign_in_both_orders(tmp_path):
    for last, signed in (([7, -5, 0, 0, 0, 0, 0, 0], 7.0), ([-7, 5, 0, 0, 0, 0, 0, 0], -7.0),
                         ([0, 0, 5, 0, 0, 0, 0, -7], -7.0), ([0, 0, -5, 0, 0, 0, 0, 7], 7.0)):
        stop = build(tmp_path, SETTLING + last)
        status, figures, _ = run(tmp_path, len(SETTLING) + 8, stop)
        assert status == 0
        assert figures["phase_error_ps"] == pytest.approx(7.0, abs=1e-3)
        assert figures["phase_error_signed_ps"] == pytest.approx(signed, abs=1e-3)


def test_unlocked_run_prints_no_power(tmp_path):
    errors = SETTLING + [30, -25, 20, 10, 0, 0, 0, 0]
    stop = build(tmp_path, errors)
    status, figures, text = run(tmp_path, len(errors), stop)
    assert status == 0
    assert figures["phase_error_ps"] == pytest.approx(30.0, abs=1e-3)
    assert "power_mw" not in figures
    assert "not locked" in text


def test_count_that_differs(tmp_path):
    errors = SETTLING + LAST
    for wrong in (31, 33):
        counts = [32] * (FREE_EDGES + len(errors) - 1)
        counts[-4] = wrong
        stop = build(tmp_path, errors, counts=counts)
        status, figures, _ = run(tmp_path, len(errors), stop)
        assert status == 0
        assert figures["divide_count"] == wrong


def test_count_outside_the_last_ten_is_not_judged(tmp_path):
    errors = SETTLING + LAST
    counts = [32] * (FREE_EDGES + len(errors) - 1)
    counts[-12] = 30
    stop = build(tmp_path, errors, counts=counts)
    status, figures, _ = run(tmp_path, len(errors), stop)
    assert status == 0
    assert figures["divide_count"] == 32


def test_wrong_correction_sign(tmp_path):
    errors = SETTLING + LAST
    stop = build(tmp_path, errors, vtune_step=0.01)
    status, figures, _ = run(tmp_path, len(errors), stop)
    assert status == 0
    assert figures["correction_sign"] == 0


def test_error_that_grows_has_no_sign(tmp_path):
    errors = [-150, -160, -170, -180, -190] + [3] * 5 + LAST
    stop = build(tmp_path, errors)
    status, figures, _ = run(tmp_path, len(errors), stop)
    assert status == 0
    assert figures["correction_sign"] == 0


def test_missing_file(tmp_path):
    status, figures, _ = run(tmp_path, 18, 60e-9)
    assert status != 0
    assert figures == {}


def test_missing_probe(tmp_path):
    errors = SETTLING + LAST
    stop = build(tmp_path, errors)
    (tmp_path / "probe.dat").unlink()
    status, figures, _ = run(tmp_path, len(errors), stop)
    assert status != 0
    assert figures == {}


def test_garbled_row(tmp_path):
    errors = SETTLING + LAST
    stop = build(tmp_path, errors)
    lines = (tmp_path / "loop.dat").read_text().splitlines(keepends=True)
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "loop.dat").write_text("".join(lines))
    status, figures, _ = run(tmp_path, len(errors), stop)
    assert status != 0
    assert figures == {}


def test_run_that_stopped_early(tmp_path):
    errors = SETTLING + LAST
    stop = build(tmp_path, errors, stop_short=1e-9)
    status, figures, _ = run(tmp_path, len(errors), stop)
    assert status != 0
    assert figures == {}


def test_too_few_pairs(tmp_path):
    errors = SETTLING + LAST
    stop = build(tmp_path, errors)
    status, figures, _ = run(tmp_path, len(errors) + 1, stop)
    assert status != 0
    assert figures == {}


def test_no_free_running_divider(tmp_path):
    errors = SETTLING + LAST
    stop = build(tmp_path, errors)
    lines = (tmp_path / "loop.dat").read_text().splitlines(keepends=True)

    # Flatten fb before the reference starts, so its period can't be measured
    start = FREE_EDGES * FREE_PERIOD + 1e-9 - 0.5e-9
    kept = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        if float(words[0]) < start:
            words[3] = "0.000000e+00"
        kept.append(" ".join(words) + "\n")
    (tmp_path / "loop.dat").write_text("".join(kept))
    status, figures, _ = run(tmp_path, len(errors), stop)
    assert status != 0
    assert figures == {}


def test_short_run_prints_its_step_apart_from_the_start_error(tmp_path):
    errors = [-25, -21, -17, -14, -11, -9, -7, -5, -4, -3]
    stop = build(tmp_path, errors)
    command = [sys.executable, SCRIPT, str(tmp_path), "--cycles", "10", "--stop", f"{stop:.9e}", "--short"]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert result.returncode == 0
    assert set(figures) == {"step_start_ps", "divide_count", "correction_sign"}
    assert float(figures["step_start_ps"]) == pytest.approx(25.0, abs=1e-3)
    assert figures["divide_count"] == "32" and figures["correction_sign"] == "1"


def test_count_drops_an_fb_edge_past_the_record():
    tank = np.arange(0, 400) * 100e-12 + 10e-12
    fb = np.arange(0, 13) * 32 * 100e-12 + 20e-12
    fb = fb[fb < tank[-1] + 50e-12]
    fb = np.append(fb, tank[-1] + 4e-12)
    count, counts = loop_post.divide_count(fb, tank)
    assert count == 32 and len(counts) == 10


def test_count_needs_the_record_from_the_first_counted_edge():
    tank = np.arange(100, 400) * 100e-12 + 10e-12
    fb = np.arange(0, 13) * 32 * 100e-12 + 20e-12
    with pytest.raises(loop_post.measure.MeasureError):
        loop_post.divide_count(fb, tank)
