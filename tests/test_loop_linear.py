"""Linear loop model tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import loop_linear  # noqa: E402

NO_LOAD = (1e-18, 1e-18, 1.0)


def test_fit_load_known_answer():
    # A 0.3 pF capacitor beside 0.5 pF through 40 kOhm
    freq = np.logspace(5, 9, 81)
    omega = 2 * np.pi * freq
    series = 1 / (40e3 + 1 / (1j * omega * 0.5e-12))
    admittance = 1j * omega * 0.3e-12 + series
    high, low_part, resistance = loop_linear.fit_load(freq, admittance.imag / omega, admittance.real)
    assert high == pytest.approx(0.3e-12, rel=0.03)
    assert low_part == pytest.approx(0.5e-12, rel=0.06)
    assert resistance == pytest.approx(40e3, rel=0.1)


def test_kvco_at_known_answer():
    volts = np.array([0.3, 0.4, 0.5])
    freqs = np.array([9.8e9, 9.9e9, 10.1e9])
    assert loop_linear.kvco_at(volts, freqs, 0.35) == pytest.approx(1e9)
    assert loop_linear.kvco_at(volts, freqs, 0.45) == pytest.approx(2e9)
    assert loop_linear.kvco_at(volts, freqs, 0.40) == pytest.approx(1.5e9)


def test_second_order_margin_and_crossover():
    # With C2 and the third pole negligible the margin is atan(wc r1 c1) and the
    # crossover follows icp kvco r1 / n once the zero is far below it
    loop = loop_linear.Loop(440e-6, 1e9, 1.8e3, 1e-9, 1e-18, 1.0, 0.0, NO_LOAD)
    result = loop.figures()
    crossover = 440e-6 * 1e9 * 1.8e3 / 32 / (2 * np.pi)
    assert result["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    margin = np.degrees(np.arctan(2 * np.pi * crossover * 1.8e3 * 1e-9))
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_ripple_pole_costs_margin():
    base = loop_linear.Loop(440e-6, 1e9, 1.8e3, 130e-12, 1e-18, 1.0, 0.0, NO_LOAD).figures()
    ripple = loop_linear.Loop(440e-6, 1e9, 1.8e3, 130e-12, 3.75e-12, 1.0, 0.0, NO_LOAD).figures()
    assert ripple["phase_margin_deg"] < base["phase_margin_deg"] - 5


def test_step_error_starts_at_the_step_and_settles():
    loop = loop_linear.Loop(440e-6, 1.3e9, 1.8e3, 130e-12, 3.75e-12, 2e3, 0.0, (0.4e-12, 0.3e-12, 40e3))
    errors = loop.step_error(np.arange(400) / loop_linear.FREF, -120.0)
    assert errors[0] == pytest.approx(-120.0, abs=0.5)
    assert abs(errors[-1]) < 0.5
    # the varactors' lag behind their gate feeds slows the tail of the step by a few cycles
    assert 30 < loop_linear.settle(errors, 15) < 50


def test_settle_counts_from_the_last_miss():
    errors = np.array([100, 50, 20, 10, 16, 5, 3, 2, 1, 1, 1, 1, 0, 0])
    assert loop_linear.settle(errors, 15) == 5
    assert loop_linear.settle(errors[::-1], 15) == -1
