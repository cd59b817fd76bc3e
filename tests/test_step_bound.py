"""The benches' step bound (benches/step_bound.va) on a deck with a known answer"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

DECK = """step bound test
vsine a 0 sin(0 1 1g)
rload a 0 1k
nstep 0 bound
.model bound step_bound tfrom={tfrom} step={step}
.tran 1n 10n 0 1n
.control
pre_osdi {osdi}
run
set wr_vecnames
wrdata steps.dat v(a)
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("osdi") / "step_bound.osdi"
    subprocess.run(["openvaf", str(ROOT / "benches" / "step_bound.va"), "-o", str(path)],
                   check=True, capture_output=True)
    return path


def steps(folder, osdi, tfrom, step):
    """Times of the accepted points of a 10 ns run with a 1 ns maximum step."""
    (folder / "run.sp").write_text(DECK.format(tfrom=tfrom, step=step, osdi=osdi))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "steps.dat").exists():
        raise RuntimeError(result.stdout[-2000:] + result.stderr[-2000:])
    return np.loadtxt(folder / "steps.dat", skiprows=1)[:, 0]


def test_steps_bounded_from_tfrom_only(tmp_path, osdi):
    t = steps(tmp_path, osdi, "5n", "2p")
    dt = np.diff(t)
    after = dt[t[:-1] >= 5e-9]
    before = dt[(t[:-1] >= 1e-9) & (t[1:] <= 5e-9)]
    assert after.max() <= 2e-12 * (1 + 1e-6)
    assert 2400 <= after.size <= 2600
    # the sine alone lets the steps grow past ten times the bound before tfrom
    assert before.max() > 20e-12
    assert t[-1] == pytest.approx(10e-9)


def test_a_bound_twice_as_large_halves_the_steps(tmp_path, osdi):
    t = steps(tmp_path, osdi, "0", "4p")
    dt = np.diff(t)
    assert dt.max() <= 4e-12 * (1 + 1e-6)
    assert 2400 <= t.size <= 2600


def test_a_zero_bound_fails(tmp_path, osdi):
    with pytest.raises(RuntimeError, match="out of bounds"):
        steps(tmp_path, osdi, "0", "0")


def test_a_missing_device_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="couldn't be loaded"):
        steps(tmp_path, tmp_path / "missing.osdi", "5n", "2p")
