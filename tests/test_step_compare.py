import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import step_compare  # noqa: E402


def write(path, rows, header="cycle,time_ns,error_ps"):
    path.write_text(header + "\n" + "".join(f"{c},{t},{e}\n" for c, t, e in rows))
    return path


def test_gap_in_percent_of_step():
    transistor = [-100.0, -80.0, -60.0, -40.0]
    model = [-100.0, -70.0, -60.0, -45.0]
    percent, worst = step_compare.step_error_pct(transistor, model, 3)
    assert percent == pytest.approx(10.0)
    assert worst == 1


def test_worst_gap_in_both_orders():
    transistor = [120.0, 90.0, 50.0, 20.0, 5.0]
    late = [120.0, 90.0, 50.0, 44.0, 5.0]
    early = [120.0, 66.0, 50.0, 20.0, 5.0]
    assert step_compare.step_error_pct(transistor, late, 4) == (pytest.approx(20.0), 3)
    assert step_compare.step_error_pct(transistor, early, 4) == (pytest.approx(20.0), 1)
    assert step_compare.step_error_pct(late, transistor, 4)[0] == pytest.approx(20.0)


def test_only_the_asked_cycles_count():
    transistor = [-100.0, -50.0, -20.0, 0.0]
    model = [-100.0, -50.0, -20.0, 90.0]
    assert step_compare.step_error_pct(transistor, model, 2)[0] == pytest.approx(0.0)
    assert step_compare.step_error_pct(transistor, model, 3)[0] == pytest.approx(90.0)


def test_model_started_on_the_other_side_fails():
    with pytest.raises(step_compare.CompareError):
        step_compare.step_error_pct([-100.0, -50.0, -10.0], [100.0, 50.0, 10.0], 2)


def test_short_model_run_fails():
    with pytest.raises(step_compare.CompareError):
        step_compare.step_error_pct([-100.0, -50.0, -10.0], [-100.0, -50.0], 2)


def test_read_errors(tmp_path):
    path = write(tmp_path / "errors.csv", [(0, 66.9, -110.5), (1, 70.1, -111.9), (2, 73.3, -109.4)])
    cycles, errors = step_compare.read_errors(path)
    assert list(cycles) == [0, 1, 2]
    assert np.allclose(errors, [-110.5, -111.9, -109.4])


@pytest.mark.parametrize("rows,header", [
    ([(0, 1.0, -1.0), (1, 2.0, "x")], "cycle,time_ns,error_ps"),
    ([(0, 1.0, -1.0), (2, 2.0, -0.5)], "cycle,time_ns,error_ps"),
    ([(0, 1.0, -1.0), (1, 2.0, -0.5)], "cycle,time_ns,error"),
    ([(0, 1.0, -1.0)], "cycle,time_ns,error_ps"),
])
def test_garbled_file_fails(tmp_path, rows, header):
    with pytest.raises(step_compare.CompareError):
        step_compare.read_errors(write(tmp_path / "bad.csv", rows, header))


def test_missing_file_fails(tmp_path):
    with pytest.raises(step_compare.CompareError):
        step_compare.read_errors(tmp_path / "none.csv")
