"""Pump post-processing tests"""

import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "benches", "pump_post.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pump_post  # noqa: E402

VDD = 1.2
TAU = 5e-9


def waveform(ready_at, tau=TAU, stop=80e-9):
    time = numpy.arange(0.0, stop, 10e-12)
    vbn = 0.4 * (1 - numpy.exp(-time / tau))
    ready = VDD * numpy.clip((time - ready_at) / 100e-12 + 0.5, 0, 1)
    return time, vbn, ready


def write(folder, time, vbn, ready):
    path = os.path.join(folder, "replica.txt")
    numpy.savetxt(path, numpy.column_stack([time, vbn, time, ready]))
    return path


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_exponential_settles_at_known_time():
    print("pump_post: exponential with a 5 ns time constant")
    time, vbn, ready = waveform(ready_at=10e-9)
    expected = TAU * numpy.log(100)
    assert pump_post.settle_time(time, vbn) == pytest.approx(expected, abs=0.05e-9)


def test_later_of_vbn_and_ready_is_taken():
    print("pump_post: ready after vbn, then vbn after ready")
    time, vbn, ready = waveform(ready_at=32e-9)
    assert pump_post.analyse(time, vbn, ready, VDD)[2] == pytest.approx(32e-9, abs=0.02e-9)
    time, vbn, ready = waveform(ready_at=10e-9)
    assert pump_post.analyse(time, vbn, ready, VDD)[2] == pytest.approx(TAU * numpy.log(100), abs=0.05e-9)


def test_overshoot_counts_its_last_excursion():
    print("pump_post: ringing that leaves the band after first entering it")
    time = numpy.arange(0.0, 80e-9, 10e-12)
    vbn = 0.4 * (1 - numpy.exp(-time / 4e-9) * numpy.cos(2 * numpy.pi * time / 20e-9))
    error = numpy.abs(vbn - vbn[numpy.searchsorted(time, 69e-9)]) / 0.4
    expected = time[numpy.nonzero((error > 0.01) & (time <= 69e-9))[0][-1]]
    first_entry = time[numpy.nonzero(error < 0.01)[0][0]]
    assert first_entry < expected - 1e-9
    assert pump_post.settle_time(time, vbn) == pytest.approx(expected, abs=0.02e-9)


def test_ready_rising_edge_only():
    print("pump_post: ready that starts high is not a rising edge")
    time = numpy.arange(0.0, 80e-9, 10e-12)
    ready = numpy.where(time < 5e-9, VDD, 0.0)
    ready[time > 30e-9] = VDD
    assert pump_post.rise_time(time, ready, VDD / 2) == pytest.approx(30e-9, abs=0.02e-9)


def test_still_moving_fails():
    print("pump_post: a slow ramp has not settled at the final time")
    time, vbn, ready = waveform(ready_at=10e-9, tau=60e-9)
    with pytest.raises(pump_post.WaveError):
        pump_post.settle_time(time, vbn)


def test_ready_never_rising_fails():
    print("pump_post: ready never rises")
    time, vbn, _ = waveform(ready_at=10e-9)
    with pytest.raises(pump_post.WaveError):
        pump_post.analyse(time, vbn, numpy.zeros_like(time), VDD)


def test_script_prints_figure(tmp_path):
    print("pump_post: whole script on a good file")
    write(tmp_path, *waveform(ready_at=32e-9))
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout
    assert "replica_settle_ns = 32.0" in result.stdout


def test_script_fails_on_missing_file(tmp_path):
    print("pump_post: no waveform file")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "replica_settle_ns" not in result.stdout


def test_script_fails_on_garbled_file(tmp_path):
    print("pump_post: garbled and short waveform files")
    path = write(tmp_path, *waveform(ready_at=32e-9))
    with open(path, "a") as handle:
        handle.write("1.0e-9 0.4 nan? 1.2\n")
    assert run(tmp_path).returncode != 0
    numpy.savetxt(path, numpy.zeros((5, 4)))
    assert run(tmp_path).returncode != 0
    numpy.savetxt(path, numpy.zeros((50, 3)))
    assert run(tmp_path).returncode != 0
