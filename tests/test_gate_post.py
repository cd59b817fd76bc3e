"""Gate bench post-processing tests"""

import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "benches", "gate_post.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import gate_post  # noqa: E402

PERIOD = 100e-12
SWING = 0.3
RAMP = 4e-12
VDD = 1.2


def clock_edges(start, stop):
    """Rising and falling zero crossings of a 50 % clock between start and stop."""
    edges = []
    time = start
    while time + PERIOD <= stop:
        edges += [time, time + PERIOD / 2]
        time += PERIOD
    return edges


def waveform(edges, enable_edges, stop=3e-9):
    time = numpy.arange(0.0, stop, 1e-12)
    output = numpy.full_like(time, -SWING)
    for index, edge in enumerate(edges):
        direction = 1 if index % 2 == 0 else -1
        output += direction * 2 * SWING * numpy.clip((time - edge) / RAMP + 0.5, 0, 1)
    enable = numpy.full_like(time, VDD)
    for index, edge in enumerate(enable_edges):
        direction = -1 if index % 2 == 0 else 1
        enable += direction * VDD * numpy.clip((time - edge) / RAMP + 0.5, 0, 1)
    return time, output, enable


def write(path, time, output, enable):
    with open(path, "w") as handle:
        handle.write(" time v(out_p)-v(out_n) v(en)\n")
        for row in zip(time, output, enable):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_script(folder, other=True):
    # give the amp_high run whole pulses unless a test writes its own
    high = folder / "gate_wave_high.dat"
    if other and not high.exists():
        write(high, *park_then_release(PERIOD / 2, PERIOD / 2))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return result.returncode, figures


def park_then_release(park_width, release_width, release_low=False):
    """Park at 1 ns with a cut high pulse, release at 2 ns with a short first high or low pulse."""
    before = clock_edges(0.1e-9, 1.1e-9)
    cut = [1.1e-9, 1.1e-9 + park_width]
    after_start = 2.2e-9
    if release_low:
        # run one full cycle, then a short low pulse
        after = [after_start, after_start + PERIOD / 2, after_start + PERIOD / 2 + release_width]
        after += clock_edges(after[-1] + PERIOD / 2, 3e-9)
    else:
        after = [after_start, after_start + release_width]
        after += clock_edges(after_start + PERIOD, 3e-9)
    return waveform(before + cut + after, [1.0e-9, 2.0e-9])


def test_known_high_pulse(tmp_path):
    print("known 30 ps high pulse at park")
    write(tmp_path / "gate_wave_low.dat", *park_then_release(30e-12, 50e-12))
    status, figures = run_script(tmp_path)
    assert status == 0
    assert figures["min_pulse_pct"] == pytest.approx(30.0, abs=0.3)
    assert figures["park_level_ok"] == 1


def test_known_low_pulse(tmp_path):
    print("known 35 ps low pulse at release")
    write(tmp_path / "gate_wave_low.dat", *park_then_release(45e-12, 35e-12, release_low=True))
    status, figures = run_script(tmp_path)
    assert status == 0
    assert figures["min_pulse_pct"] == pytest.approx(35.0, abs=0.3)


@pytest.mark.parametrize("park_width, release_width", [(30e-12, 42e-12), (42e-12, 30e-12)])
def test_worst_in_both_orders(park_width, release_width):
    print(f"park pulse {park_width * 1e12:.0f} ps, release pulse {release_width * 1e12:.0f} ps")
    figures = gate_post.analyse(*park_then_release(park_width, release_width))
    assert figures["min_pulse_pct"] == pytest.approx(30.0, abs=0.3)


def test_parked_high_is_flagged():
    print("output parked high")
    edges = clock_edges(0.1e-9, 1.1e-9) + clock_edges(2.2e-9, 3e-9)
    time, output, enable = waveform(edges, [1.0e-9, 2.0e-9])
    figures = gate_post.analyse(time, -output, enable)
    assert figures["park_level_ok"] == 0


def test_parked_output_that_keeps_toggling_fails(tmp_path):
    print("output keeps toggling through the park")
    write(tmp_path / "gate_wave_low.dat", *waveform(clock_edges(0.1e-9, 3e-9), [1.0e-9, 2.0e-9]))
    status, figures = run_script(tmp_path)
    assert status != 0
    assert figures == {}


def test_late_glitch_while_parked_fails():
    print("one 50 ps pulse six periods into the park")
    edges = clock_edges(0.1e-9, 1.1e-9) + [1.6e-9, 1.65e-9] + clock_edges(2.2e-9, 3e-9)
    with pytest.raises(gate_post.WaveError, match="while parked"):
        gate_post.analyse(*waveform(edges, [1.0e-9, 2.0e-9]))


def test_output_stopping_within_three_periods_passes():
    print("output stops 2.5 periods after the park edge")
    edges = clock_edges(0.1e-9, 1.3e-9) + clock_edges(2.2e-9, 3e-9)
    figures = gate_post.analyse(*waveform(edges, [1.0e-9, 2.0e-9]))
    assert figures["min_pulse_pct"] == pytest.approx(50.0, abs=0.3)
    assert figures["park_level_ok"] == 1


def test_parked_output_drifting_up_is_flagged():
    print("parked output creeps from -0.3 V to -0.05 V before the release")
    time, output, enable = park_then_release(30e-12, 50e-12)
    creep = (time > 1.5e-9) & (time < 2.0e-9)
    output[creep] += 0.25 * (time[creep] - 1.5e-9) / 0.5e-9
    figures = gate_post.analyse(time, output, enable)
    assert figures["park_level_ok"] == 0


def test_missing_file_fails(tmp_path):
    print("missing waveform")
    status, figures = run_script(tmp_path)
    assert status != 0
    assert "min_pulse_pct" not in figures


def test_garbled_file_fails(tmp_path):
    print("garbled waveform")
    time, output, enable = park_then_release(30e-12, 50e-12)
    write(tmp_path / "gate_wave_low.dat", time, output, enable)
    lines = (tmp_path / "gate_wave_low.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "gate_wave_low.dat").write_text("\n".join(lines) + "\n")
    status, _ = run_script(tmp_path)
    assert status != 0


def test_missing_column_fails(tmp_path):
    print("waveform without the enable column")
    time, output, _ = park_then_release(30e-12, 50e-12)
    numpy.savetxt(tmp_path / "gate_wave_low.dat", numpy.column_stack([time, output]))
    status, _ = run_script(tmp_path)
    assert status != 0


def test_enable_that_never_toggles_fails():
    print("enable stuck high")
    time, output, enable = waveform(clock_edges(0.1e-9, 3e-9), [])
    with pytest.raises(gate_post.WaveError):
        gate_post.analyse(time, output, enable)


def garbled_case(tmp_path, change):
    time, output, enable = park_then_release(30e-12, 50e-12)
    table = numpy.column_stack([time, output, enable])
    table = change(table)
    with open(tmp_path / "gate_wave_low.dat", "w") as handle:
        handle.write(" time v(out_p)-v(out_n) v(en)\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    status, figures = run_script(tmp_path)
    return status, figures, tmp_path / "gate_wave_low.dat"


def with_nan(column):
    def change(table):
        table[700, column] = numpy.nan
        return table
    return change


@pytest.mark.parametrize("column", [0, 1, 2])
def test_nan_in_any_column_fails(tmp_path, column):
    print(f"nan in column {column}")
    status, figures, path = garbled_case(tmp_path, with_nan(column))
    assert status != 0
    assert figures == {}
    with pytest.raises(gate_post.WaveError, match="nan"):
        gate_post.read_wave(str(path))


def test_time_running_backwards_fails(tmp_path):
    print("two samples swapped in time")
    def change(table):
        table[[800, 801], 0] = table[[801, 800], 0]
        return table
    status, figures, path = garbled_case(tmp_path, change)
    assert status != 0
    assert figures == {}
    with pytest.raises(gate_post.WaveError, match="backwards"):
        gate_post.read_wave(str(path))


def test_extra_column_fails(tmp_path):
    print("a fourth column")
    status, figures, _ = garbled_case(tmp_path, lambda table: numpy.column_stack([table, table[:, 1]]))
    assert status != 0
    assert figures == {}


def test_short_row_fails(tmp_path):
    print("one row cut short")
    write(tmp_path / "gate_wave_low.dat", *park_then_release(30e-12, 50e-12))
    lines = (tmp_path / "gate_wave_low.dat").read_text().splitlines()
    lines[900] = " ".join(lines[900].split()[:2])
    (tmp_path / "gate_wave_low.dat").write_text("\n".join(lines) + "\n")
    status, figures = run_script(tmp_path)
    assert status != 0
    assert figures == {}


def test_header_without_rows_fails(tmp_path):
    print("header only")
    (tmp_path / "gate_wave_low.dat").write_text(" time v(out_p)-v(out_n) v(en)\n")
    status, figures = run_script(tmp_path)
    assert status != 0
    assert figures == {}


@pytest.mark.parametrize("low_width, high_width", [(30e-12, 42e-12), (42e-12, 30e-12)])
def test_worst_of_both_amplitudes(tmp_path, low_width, high_width):
    print(f"low run {low_width * 1e12:.0f} ps, high run {high_width * 1e12:.0f} ps")
    write(tmp_path / "gate_wave_low.dat", *park_then_release(low_width, 50e-12))
    write(tmp_path / "gate_wave_high.dat", *park_then_release(high_width, 50e-12))
    status, figures = run_script(tmp_path)
    assert status == 0
    assert figures["min_pulse_pct"] == pytest.approx(30.0, abs=0.3)


def test_missing_amplitude_run_fails(tmp_path):
    print("amp_high run missing")
    write(tmp_path / "gate_wave_low.dat", *park_then_release(45e-12, 50e-12))
    status, figures = run_script(tmp_path, other=False)
    assert status != 0
    assert figures == {}
