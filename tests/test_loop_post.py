"""Loop bench post-processing tests"""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "benches", "loop_post.py")
CASE = os.path.join(ROOT, "tests", "cases", "loop_small.dat")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_known_answers(tmp_path):
    shutil.copy(CASE, tmp_path / "loop.dat")
    status, figures = run(tmp_path)
    assert status == 0
    assert figures == pytest.approx({
        "start_error_ps": 150.0,
        "phase_error_ps": 5.0,
        "static_offset_ps": 1.25,
        "power_mw": 56.0,
        "lock_cycles": 6,
        "vtune_final_v": 0.56,
    }, abs=1e-3)

    # Check the plotting table
    rows = (tmp_path / "phase_errors.csv").read_text().splitlines()
    assert rows[0] == "cycle,time_ns,error_ps"
    assert len(rows) == 17
    assert rows[7].split(",")[0] == "6" and float(rows[7].split(",")[2]) == pytest.approx(-15.0)


def test_without_header(tmp_path):
    lines = open(CASE).read().splitlines(keepends=True)
    (tmp_path / "loop.dat").write_text("".join(lines[1:]))
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["phase_error_ps"] == pytest.approx(5.0, abs=1e-3)
    assert figures["lock_cycles"] == 6


def test_missing_file(tmp_path):
    status, figures = run(tmp_path)
    assert status != 0
    assert figures == {}


def test_garbled_row(tmp_path):
    lines = open(CASE).read().splitlines(keepends=True)
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "loop.dat").write_text("".join(lines))
    status, figures = run(tmp_path)
    assert status != 0
    assert figures == {}


def test_truncated_row(tmp_path):
    lines = open(CASE).read().splitlines(keepends=True)
    lines[-1] = " ".join(lines[-1].split()[:9]) + "\n"
    (tmp_path / "loop.dat").write_text("".join(lines))
    status, figures = run(tmp_path)
    assert status != 0
    assert figures == {}


def test_too_few_edges(tmp_path):
    lines = open(CASE).read().splitlines(keepends=True)
    (tmp_path / "loop.dat").write_text("".join(lines[:40]))
    status, figures = run(tmp_path)
    assert status != 0
    assert figures == {}
