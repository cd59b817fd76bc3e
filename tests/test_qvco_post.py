"""QVCO bench post-processing tests"""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "benches", "qvco_post.py")
CASE = os.path.join(ROOT, "tests", "cases", "qvco_run.log")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def edited_case(tmp_path, edit):
    lines = open(CASE).read().splitlines(keepends=True)
    (tmp_path / "run.log").write_text("".join(edit(lines)))
    return run(tmp_path)


def point_lines(lines):
    return [index for index, line in enumerate(lines) if line.startswith("qvco_point")]


def test_known_answers(tmp_path):
    shutil.copy(CASE, tmp_path / "run.log")
    status, figures = run(tmp_path)
    assert status == 0
    expected = {"fmin_ghz": 9.275, "fmax_ghz": 11.175, "overlap_pct": 50.0}
    expected.update({f"kvco_b{band}_mhz_v": 900.0 for band in range(7)})
    expected["kvco_b7_mhz_v"] = 700.0
    assert figures == pytest.approx(expected, abs=1e-3)

    # Check the plotting table
    rows = (tmp_path / "tuning.csv").read_text().splitlines()
    assert rows[0] == "band,vtune_v,freq_ghz"
    assert len(rows) == 25
    assert rows[1] == "0,0.300,9.275000"


def test_missing_point(tmp_path):
    status, figures = edited_case(tmp_path, lambda lines: [line for index, line in enumerate(lines)
                                                           if index != point_lines(lines)[5]])
    assert status != 0
    assert figures == {}


def test_duplicate_point(tmp_path):
    status, figures = edited_case(tmp_path, lambda lines: lines + [lines[point_lines(lines)[0]]])
    assert status != 0
    assert figures == {}


def test_garbled_point(tmp_path):
    def garble(lines):
        index = point_lines(lines)[3]
        lines[index] = lines[index].replace("freq_ghz=", "freq_ghz=1.0.3")
        return lines
    status, figures = edited_case(tmp_path, garble)
    assert status != 0
    assert figures == {}


def test_missing_log(tmp_path):
    status, figures = run(tmp_path)
    assert status != 0
    assert figures == {}
