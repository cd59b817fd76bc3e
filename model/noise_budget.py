#!/usr/bin/env python3
"""Phase-noise and jitter budget"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import loop_linear  # noqa: E402
import measure  # noqa: E402
import tail_cells  # noqa: E402

BOLTZMANN = 1.380649e-23
DIVIDE = 32
BAND = (100e3, 100e6)
REFERENCE_DBC = -140.0
ISF_VTUNE = 0.55
LOCK_WINDOW = (0.35, 0.75)
OFFSET_REPORT = 1e6

# Kicks into the I tank's positive node: trapezoids of 0.5 ps edges and a 2 ps top, in pairs of a
# small and a large kick three cycles apart, so both sizes land near the same phase. The pairs are
# 6.618 cycles apart, so their phases step by the golden ratio and spread over the cycle.
KICK_CHARGE = 3e-15
KICK_PAIRS = 10
KICK_RATIO = 2.0
KICK_EDGE = 0.5e-12
KICK_TOP = 2e-12
PAIR_GAP = 3.0
KICK_SPACING = 3.618034
ISF_SETTLE = 4.0e-9
ISF_HARMONICS = 4

# The large kicks may read a smaller shift per charge than the small ones (0.86 at ss_hot with 3 and
# 6 fC). Each reading is extrapolated to zero charge on the line through the two sizes, and a ratio
# outside these bounds means the kicks are not small signals.
LINEARITY_BOUNDS = (0.7, 1.3)

# After the kicks, the tail current is stepped down by a small current into the tail node, and the
# frequency is read once the amplitude has settled again. The step gives the oscillator's pushing
# by the tail current, which carries the tail's low-frequency noise into phase noise.
PUSH_CURRENT = 0.25e-3
PUSH_DELAY = 0.2e-9
PUSH_SETTLE = 0.8e-9
PUSH_WINDOW = 0.8e-9

# Largest rms wander of the kick-free periods about their trend, as a share of the period, for the
# oscillator to count as settled
WANDER_LIMIT = 1e-3

# Crossings used around each kick: skip the first cycle after it, while the amplitude recovers
SKIP_AFTER = 1.0
MIN_CROSSINGS = 3

# Core bias points through one cycle
PHASES = 16

# Differential primary inductance of the coil, used only to print the ISF in its normalised form
PRIMARY_INDUCTANCE = 0.9e-9

# Thermal presets where params.json gives none, from a settled typical run
THERMAL_DEFAULT = {"t_core": 10.0, "t_tail": 2.15}

# Divider stages: switching-node capacitance of the small-signal estimate, and where the slew comes
# from. CML stages are read from the kick run, cml2cmos and the TSPC flops take a stated slew.
DIVIDER_STAGES = (
    {"name": "cml_div2", "node_f": 20e-15, "column": "div1"},
    {"name": "cml_div2_5g", "node_f": 20e-15, "column": "div2"},
    {"name": "cml2cmos", "node_f": 10e-15, "slew_v_s": 1.2 / 40e-12},
    {"name": "tspc_div8", "node_f": 5e-15, "slew_v_s": 1.2 / 40e-12},
)

SOURCES = ("oscillator", "pump", "filter", "divider", "reference")


class BudgetError(Exception):
    pass


def progress(text):
    print(f"noise_budget: {text}", flush=True)


# Parameters

def load_params(path):
    """Read params.json and check every key that the budget uses."""
    if not os.path.isfile(path):
        raise BudgetError(f"{path}: file not found")
    try:
        with open(path) as handle:
            params = json.load(handle)
    except (OSError, ValueError) as error:
        raise BudgetError(f"{path}: not readable JSON ({error})") from None
    if not isinstance(params, dict):
        raise BudgetError(f"{path}: top level is not an object")

    def number(*keys):
        value = params
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise BudgetError(f"{path}: missing {'.'.join(keys)}")
            value = value[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"{path}: {'.'.join(keys)} is not a number")
        return float(value)

    checked = {
        "icp": (number("pump", "icp_up_a") + number("pump", "icp_dn_a")) / 2,
        "reset_pulse": number("pfd", "reset_pulse_s"),
        "reference": number("reference", "freq_hz"),
        "filter": {name: number("filter", name) for name in ("r1", "c1", "c2", "r3", "c3")},
    }
    if not checked["icp"] > 0 or not checked["reference"] > 0 or not checked["reset_pulse"] > 0:
        raise BudgetError(f"{path}: pump current, reset pulse and reference must be positive")

    # Oscillator table, 8 bands over the vtune grid
    vco = params.get("vco")
    if not isinstance(vco, dict) or "vtune_v" not in vco or "freq_hz" not in vco:
        raise BudgetError(f"{path}: missing vco.vtune_v or vco.freq_hz")
    try:
        volts = np.array(vco["vtune_v"], dtype=float)
        freqs = np.array(vco["freq_hz"], dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"{path}: vco table is not numeric") from None
    if volts.ndim != 1 or freqs.ndim != 2 or freqs.shape[1] != volts.size or volts.size < 3:
        raise BudgetError(f"{path}: vco.freq_hz must hold a row of {volts.size} points for each band")
    if not (np.all(np.isfinite(freqs)) and np.all(np.diff(volts) > 0)):
        raise BudgetError(f"{path}: vco table must be finite and rise in vtune")
    checked["vco_volts"], checked["vco_freqs"] = volts, freqs

    # Varactor load on vtune
    loads = params.get("vtune_load")
    if not isinstance(loads, list) or len(loads) < 2:
        raise BudgetError(f"{path}: vtune_load needs two points or more")
    try:
        rows = sorted((float(row["vtune_v"]), float(row["c_high_f"]), float(row["c_series_f"]),
                       float(row["r_series_ohm"])) for row in loads)
    except (TypeError, KeyError, ValueError):
        raise BudgetError(f"{path}: vtune_load rows need vtune_v, c_high_f, c_series_f and r_series_ohm") from None
    checked["load"] = np.array(rows)
    checked["corner"] = str(params.get("corner", ""))
    checked["thermal"] = dict(THERMAL_DEFAULT)
    for key in THERMAL_DEFAULT:
        if isinstance(vco.get(key), (int, float)):
            checked["thermal"][key] = float(vco[key])
    return checked


def lock_point(params):
    """Band and control voltage where the target sits nearest mid-window, and the gain there."""
    target = DIVIDE * params["reference"]
    volts, freqs = params["vco_volts"], params["vco_freqs"]
    best = None
    for band, curve in enumerate(freqs):
        if np.any(np.diff(curve) <= 0):
            continue
        if not curve[0] <= target <= curve[-1]:
            continue
        vtune = float(np.interp(target, curve, volts))
        if not LOCK_WINDOW[0] <= vtune <= LOCK_WINDOW[1]:
            continue
        if best is None or abs(vtune - ISF_VTUNE) < abs(best[1] - ISF_VTUNE):
            best = (band, vtune)
    if best is None:
        raise BudgetError(f"no band reaches {target / 1e9:.3f} GHz within {LOCK_WINDOW[0]} to {LOCK_WINDOW[1]} V")
    band, vtune = best
    kvco = loop_linear.kvco_at(volts, freqs[band], vtune)
    f_isf = float(np.interp(ISF_VTUNE, volts, freqs[band]))
    return {"band": band, "vtune": vtune, "kvco": kvco, "target": target, "f_isf": f_isf}


def make_loop(params, point):
    load = params["load"]
    values = tuple(float(np.interp(point["vtune"], load[:, 0], load[:, column])) for column in (1, 2, 3))
    loop = loop_linear.Loop(params["icp"], point["kvco"], load=values, **params["filter"])
    return loop, values


# Transfer functions

def filter_transfers(f, filt, load):
    """Transfers of the filter resistors' noise voltages, open loop.

    R1's noise in its branch acts as a pump current of e1 / Z1. R3's noise drives vtune through the
    divider of the vcp node, R3 and the varactor load.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c_high, c_series, r_series = load
    y_load = s * (filt["c3"] + loop_linear.WIRE_VTUNE + c_high) + 1 / (r_series + 1 / (s * c_series))
    z1 = filt["r1"] + 1 / (s * filt["c1"])
    y_vcp = s * (filt["c2"] + loop_linear.WIRE_VCP) + 1 / z1
    r1_current = 1 / z1
    r3_vtune = (1 / y_load) / (1 / y_vcp + filt["r3"] + 1 / y_load)
    return r1_current, r3_vtune


def integrate(f, density):
    """Integral of a one-sided density over a log-spaced or any rising grid, trapezoidal in f."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.size < 2 or density.shape != f.shape:
        raise BudgetError("integration needs matching frequency and density arrays")
    if np.any(np.diff(f) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BudgetError("integration needs a rising grid and a finite, non-negative density")
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(f)))


def jitter_seconds(f, phase_density, carrier):
    """rms jitter from a one-sided phase noise density S_phi in rad^2/Hz at the carrier."""
    return math.sqrt(integrate(f, phase_density)) / (2 * math.pi * carrier)


def band_grid(points=4001):
    return np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), points)


# Impulse sensitivity function

def crossings(t, v, rising=True):
    """Times where v crosses zero in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def kick_shift(rise, fall, kick, before, after):
    """Delay of the zero crossings caused by a kick at time kick, and the period.

    Fits the crossings between before and after with one period, one offset for each direction
    and a step at the kick. Crossings in the first cycle after the kick are left out.
    """
    period = float(np.median(np.diff(rise)))
    columns, times = [], []
    for series, falling in ((rise, 0.0), (fall, 1.0)):
        chosen = series[(series > before) & (series < after)]
        chosen = chosen[~((chosen > kick) & (chosen < kick + SKIP_AFTER * period))]
        if chosen.size == 0:
            continue
        cycles = np.round((chosen - chosen[0]) / period)
        for value, cycle in zip(chosen, cycles):
            times.append(value)
            columns.append([1.0 - falling, falling, cycle, 1.0 if value > kick else 0.0])
    design = np.array(columns).reshape(-1, 4)
    late = design[:, 3]
    if np.count_nonzero(late) < MIN_CROSSINGS or np.count_nonzero(late == 0) < MIN_CROSSINGS:
        raise BudgetError(f"too few crossings around the kick at {kick * 1e9:.3f} ns")
    keep = np.ones(4, dtype=bool)
    keep[:2] = np.any(design[:, :2] != 0, axis=0)
    solution, *_ = np.linalg.lstsq(design[:, keep], np.array(times), rcond=None)
    return float(solution[-1]), float(solution[-2])


def isf_from_kicks(t, v, kicks):
    """Phase, phase shift per charge (rad/C) and period at each kick.

    kicks is a list of (centre time, charge). A kick that delays the crossings retards the phase,
    so the phase shift is -2 pi times the delay over the period.
    """
    rise = crossings(t, v, True)
    fall = crossings(t, v, False)
    if rise.size < 8:
        raise BudgetError(f"only {rise.size} rising crossings in the kick run")
    centres = [centre for centre, _ in kicks]
    results = []
    period = float(np.median(np.diff(rise)))
    for index, (centre, charge) in enumerate(kicks):
        before = centre - PAIR_GAP * period
        if index > 0:
            before = max(before, centres[index - 1] + SKIP_AFTER * period)
        after = centres[index + 1] if index + 1 < len(kicks) else centre + PAIR_GAP * period
        delay, period = kick_shift(rise, fall, centre, before, after)
        previous = rise[rise <= centre]
        if previous.size == 0:
            raise BudgetError(f"no rising crossing before the kick at {centre * 1e9:.3f} ns")
        phase = ((centre - previous[-1]) / period) % 1.0
        shift = -2 * math.pi * delay / period
        results.append((phase, shift / charge, period, charge))
    return np.array(results)


def fourier_fit(phase, values, harmonics=ISF_HARMONICS):
    """Least-squares Fourier series in the phase (cycles); returns the coefficient vector."""
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phase), np.sin(2 * np.pi * n * phase)]
    design = np.column_stack(columns)
    if design.shape[0] < design.shape[1] + 2:
        raise BudgetError(f"{design.shape[0]} kicks are too few for {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phase):
    phase = np.asarray(phase, dtype=float)
    result = np.full(phase.shape, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        result = result + coefficients[2 * n - 1] * np.cos(2 * np.pi * n * phase)
        result = result + coefficients[2 * n] * np.sin(2 * np.pi * n * phase)
    return result


def complex_harmonics(values):
    """Complex Fourier coefficients a_n of samples over one cycle, n = 0, 1, 2, ..."""
    return np.fft.rfft(values) / len(values)


def stationary_phase_noise(isf, densities, offset):
    """L(offset) of a stationary source from its ISF samples and its density at each harmonic.

    densities[n] is the one-sided current density near n times the carrier (A^2/Hz); the DC term
    uses densities[0]. L = (|a0|^2 S0 + 2 sum |an|^2 Sn) / (2 (2 pi offset)^2).
    """
    coefficients = complex_harmonics(isf)
    total = 0.0
    for n, density in enumerate(densities):
        if n >= coefficients.size:
            break
        weight = 1.0 if n == 0 else 2.0
        total += weight * abs(coefficients[n]) ** 2 * density
    return total / (2 * (2 * np.pi * np.asarray(offset, dtype=float)) ** 2)


def cyclostationary_phase_noise(isf, white, offset):
    """L(offset) of a white source whose density white(phi) follows the cycle, through the rms of
    the effective ISF, as in the cyclostationary treatment of "A General Theory of Phase Noise in
    Electrical Oscillators" (Hajimiri and Lee) that Section 3 of "Analytical phase noise study of a
    back-gate coupled colpitts quadrature VCO" applies to a quadrature oscillator."""
    offset = np.asarray(offset, dtype=float)
    return np.mean(isf ** 2 * white) / (2 * (2 * np.pi * offset) ** 2)


# Simulation

def format_value(value):
    if isinstance(value, str):
        return value
    return f"{value:.6g}"


def set_params(deck, values):
    for name, value in values.items():
        pattern = rf"(?im)^(\.param\b[^\n]*?\b{re.escape(name)}=)(\S+)"
        deck, count = re.subn(pattern, lambda match: match[1] + format_value(value), deck)
        if count != 1:
            raise BudgetError(f"parameter {name} found {count} times in the deck")
    return deck


def set_control(deck, pattern, line):
    deck, count = re.subn(pattern, line, deck, flags=re.M)
    if count != 1:
        raise BudgetError(f"control line {pattern} found {count} times in the deck")
    return deck


def resolve_includes(deck, folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BudgetError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    def replace(match):
        target = match[1]
        if target == "header.spice":
            return f".include {header}"
        if target == "netlist.spice":
            return f".include {netlist}"
        local = folder / target
        if local.is_file():
            return f".include {local}"
        path = ROOT / target
        if not path.is_file():
            raise BudgetError(f"include {target} not found")
        return f".include {path}"
    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", replace, deck)


def simulate(out, name, deck, extra=None):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    for file_name, text in (extra or {}).items():
        (folder / file_name).write_text(text)
    (folder / "run.sp").write_text(resolve_includes(deck, folder))
    # Count the CPU time of the run, not the wall time, which follows the machine's load. Keep the
    # messages apart from the echoed results, since a note on stderr can land inside an echoed line.
    began = os.times()
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as messages:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=messages).returncode
    ended = os.times()
    seconds = (ended.children_user - began.children_user) + (ended.children_system - began.children_system)
    text = (folder / "run.log").read_text(errors="replace")
    errors = (folder / "run.err").read_text(errors="replace")
    failed = re.search(r"simulation\(s\) aborted|Transient solution failed|^Error", text + "\n" + errors, re.M)
    if status != 0 or failed:
        tail = "\n".join((text + "\n" + errors).splitlines()[-12:])
        raise BudgetError(f"ngspice failed in {name}\n{tail}")
    progress(f"{name} took {seconds / 60:.2f} minutes of CPU")
    return folder, text, seconds


def echo_records(text, tag):
    """Rows of key=value words from the lines that a deck echoes under tag."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        row = {}
        for word in words[1:]:
            key, _, value = word.partition("=")
            try:
                row[key] = float(value)
            except ValueError:
                raise BudgetError(f"{tag}: unreadable value in '{line.strip()}'") from None
        rows.append(row)
    if not rows:
        raise BudgetError(f"no {tag} lines in the run")
    return rows


def deck_text(name):
    path = ROOT / "benches" / f"noise_{name}.sp"
    if not path.is_file():
        raise BudgetError(f"{path} not found")
    return tail_cells.substitute(path.read_text())


def band_params(band):
    return {f"band{index}": (band >> index) & 1 for index in range(3)}


def kick_schedule(period):
    """Kick centres and charges, a small and a large kick in each pair."""
    kicks = []
    for pair in range(KICK_PAIRS):
        centre = ISF_SETTLE + pair * (PAIR_GAP + KICK_SPACING) * period
        kicks.append((centre, KICK_CHARGE))
        kicks.append((centre + PAIR_GAP * period, KICK_CHARGE * KICK_RATIO))
    return kicks


def kick_source(kicks, push_start=None):
    points = ["0 0"]
    for centre, charge in kicks:
        current = charge / (KICK_TOP + KICK_EDGE)
        start = centre - KICK_TOP / 2 - KICK_EDGE
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{start + KICK_EDGE + KICK_TOP:.6e} {current:.6e}",
                   f"{start + 2 * KICK_EDGE + KICK_TOP:.6e} 0"]
    lines = ["* charge kicks into the I tank"]
    lines.append("ikick 0 xosc.ti_p pwl(" + points[0])
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    if push_start is not None:
        lines.append("* tail current step")
        lines.append(f"ipush 0 xosc.tail pwl(0 0 {push_start:.6e} 0 {push_start + 50e-12:.6e} {PUSH_CURRENT:.6e})")
    return "\n".join(lines) + "\n"


def run_isf(out, point, params):
    period = 1 / point["f_isf"]
    kicks = kick_schedule(period)
    push_start = kicks[-1][0] + PAIR_GAP * period + PUSH_DELAY
    stop = push_start + PUSH_SETTLE + PUSH_WINDOW
    values = dict(band_params(point["band"]), vtune_level=ISF_VTUNE, tstop=stop, **params["thermal"])
    deck = set_params(deck_text("isf"), values)
    progress(f"kick run: band {point['band']} at {ISF_VTUNE} V, {KICK_PAIRS} pairs of {KICK_CHARGE * 1e15:.1f} "
             f"and {KICK_CHARGE * KICK_RATIO * 1e15:.1f} fC kicks into the I tank, {stop * 1e9:.1f} ns")
    folder, _, seconds = simulate(out, "isf", deck, {"kicks.spice": kick_source(kicks, push_start)})
    names = ["tank", "quad", "v(xosc.ti_p)", "v(xosc.xcore.xpi.b_p)", "v(xosc.xcore.xpi.k_p)", "v(xosc.ei_p)",
             "v(xosc.tail)", "div1", "div2", "v(xosc.xcore.xpi.xqp.t)", "tail_t"]
    try:
        data = measure.read_wrdata(folder / "isf.dat", names)
    except measure.MeasureError as error:
        raise BudgetError(str(error)) from None
    return kicks, push_start, data, seconds


def pushing(table, kicks, data, push_start):
    """Frequency change per ampere of core current, from the step after the kicks.

    The period before the step follows the trend of the periods fitted at the kicks, since the HBTs
    are still drifting slowly in temperature.
    """
    t, tank = data["tank"]
    centres = np.array([centre for centre, _ in kicks])
    trend = np.polyfit(centres, table[:, 2], 1)
    rise = crossings(t, tank, True)
    window = rise[(rise > push_start + PUSH_SETTLE) & (rise <= push_start + PUSH_SETTLE + PUSH_WINDOW)]
    if window.size < 5:
        raise BudgetError(f"only {window.size} crossings after the tail current step")
    period_after = np.polyfit(np.arange(window.size), window, 1)[0]
    period_before = np.polyval(trend, np.mean(window))
    return (1 / period_after - 1 / period_before) / -PUSH_CURRENT


def period_wander(t, v, kicks):
    """rms deviation from a quadratic trend of the periods that hold no kick, over the kick run, and
    the median period."""
    rise = crossings(t, v, True)
    period = float(np.median(np.diff(rise[rise >= ISF_SETTLE])))
    rise = rise[(rise >= ISF_SETTLE - PAIR_GAP * period) & (rise <= kicks[-1][0] + PAIR_GAP * period)]
    starts, periods = rise[:-1], np.diff(rise)
    clean = np.ones(periods.size, dtype=bool)
    for centre, _ in kicks:
        clean &= ~((starts < centre + period) & (rise[1:] > centre))
    if np.count_nonzero(clean) < 8:
        raise BudgetError("too few kick-free cycles to judge whether the oscillator has settled")
    trend = np.polyval(np.polyfit(starts[clean], periods[clean], 2), starts[clean])
    return float(np.sqrt(np.mean((periods[clean] - trend) ** 2))), period


def analyse_isf(kicks, data):
    t, tank = data["tank"]
    wander, period = period_wander(t, tank, kicks)
    progress(f"kick-free periods wander by {wander * 1e15:.1f} fs rms about their trend")
    if wander > WANDER_LIMIT * period:
        raise BudgetError(f"the oscillator has no steady period to kick: its kick-free periods wander by "
                          f"{wander * 1e12:.3f} ps rms, over {WANDER_LIMIT * period * 1e12:.3f} ps")
    table = isf_from_kicks(t, tank, kicks)
    phase, sensitivity, periods, charges = table.T
    period = float(np.median(periods))

    # Compare the sizes: each set's fitted ISF, whose rms holds under a small phase offset
    small = charges <= KICK_CHARGE * 1.01
    if np.count_nonzero(small) != np.count_nonzero(~small):
        raise BudgetError("kicks do not come in pairs")
    grid = np.arange(256) / 256
    rms_small = float(np.sqrt(np.mean(fourier_eval(fourier_fit(phase[small], sensitivity[small], 2), grid) ** 2)))
    rms_large = float(np.sqrt(np.mean(fourier_eval(fourier_fit(phase[~small], sensitivity[~small], 2), grid) ** 2)))
    linearity = rms_large / rms_small if rms_small > 0 else float("inf")
    if not LINEARITY_BOUNDS[0] <= linearity <= LINEARITY_BOUNDS[1]:
        raise BudgetError(f"kicks are not small signals: large over small kicks {linearity:.3f}")

    # Extrapolate each reading to zero charge: with h(q) = h0 (1 - x q / q_small), the ratio of the
    # sizes is (1 - 2x) / (1 - x)
    compression = (1 - linearity) / (2 - linearity)
    zero_charge = sensitivity / (1 - compression * charges / KICK_CHARGE)

    # Fit the whole set and normalise by the node's charge swing
    coefficients = fourier_fit(phase, zero_charge)
    residual = zero_charge - fourier_eval(coefficients, phase)
    window = (t > kicks[0][0] - 20 * period) & (t < kicks[0][0] - period)
    amplitude = float(np.max(data["v(xosc.ti_p)"][1][window]) - np.min(data["v(xosc.ti_p)"][1][window])) / 2
    node_capacitance = 2 / ((2 * np.pi / period) ** 2 * PRIMARY_INDUCTANCE)
    q_max = node_capacitance * amplitude
    return {
        "table": table, "coefficients": coefficients, "period": period, "linearity": linearity,
        "residual_rms": float(np.sqrt(np.mean(residual ** 2))), "amplitude": amplitude, "q_max": q_max,
    }


def bias_cycle(data, kicks):
    """Collector, base and emitter voltages of the I positive core device at PHASES points of the
    last whole cycle before the first kick, phase 0 at the tank's rising zero crossing."""
    t, tank = data["tank"]
    rise = crossings(t, tank, True)
    rise = rise[rise < kicks[0][0] - KICK_EDGE - KICK_TOP]
    if rise.size < 2:
        raise BudgetError("no whole cycle before the first kick")
    start = rise[-2]
    cycle = rise[-1] - rise[-2]
    times = start + np.arange(PHASES) / PHASES * cycle
    points = {}
    for key, name in (("collector", "v(xosc.ti_p)"), ("base", "v(xosc.xcore.xpi.b_p)"), ("emitter", "v(xosc.ei_p)")):
        points[key] = np.interp(times, *data[name])
    window = (t >= start) & (t <= rise[-1])
    points["t_core"] = float(np.mean(data["v(xosc.xcore.xpi.xqp.t)"][1][window]))
    points["tail"] = float(np.mean(data["v(xosc.tail)"][1][window]))
    return points


def run_core(out, bias):
    deck = set_params(deck_text("core"), {"t_core": bias["t_core"]})
    for name, key in (("vc_phase", "collector"), ("vb_phase", "base"), ("ve_phase", "emitter")):
        words = " ".join(f"{value:.6f}" for value in bias[key])
        deck = set_control(deck, rf"^compose {name} values .*$", f"compose {name} values {words}")
    deck = set_control(deck, r"^set phases = .*$", "set phases = ( " + " ".join(str(k) for k in range(PHASES)) + " )")
    _, text, seconds = simulate(out, "core", deck)
    biases = echo_records(text, "core_bias")
    noises = echo_records(text, "core_noise")
    if len(biases) != PHASES:
        raise BudgetError(f"core run gave {len(biases)} of {PHASES} phases")
    current = np.array([row["ic"] for row in biases])

    # Split each phase's spectrum into its white level at the carrier and its low-frequency excess
    f = np.array([row["f"] for row in noises if row["phase"] == 0])
    if f.size < 5 or np.any(np.diff(f) <= 0) or f[0] > BAND[0] or f[-1] < 1e10:
        raise BudgetError("core run must cover the offsets and 10 GHz")
    spectra = np.zeros((PHASES, f.size))
    for row in noises:
        phase = int(round(row["phase"]))
        matches = np.nonzero(np.isclose(f, row["f"], rtol=1e-6))[0]
        if not 0 <= phase < PHASES or matches.size != 1:
            raise BudgetError(f"core run gave an unexpected point at phase {row['phase']}, {row['f']} Hz")
        spectra[phase, matches[0]] = row["s"] ** 2
    if np.count_nonzero(spectra) != spectra.size:
        raise BudgetError("core run left points out")
    white = spectra[:, -1]
    low = np.clip(spectra - white[:, None], 0, None)
    return {"current": current, "white": white, "f": f, "low": low}, seconds


def run_tail(out, v_tail):
    """Tail current density: white near the carrier's harmonics, and its excess at the offsets,
    which holds the bias block's noise on vbt as well as flicker."""
    deck = set_params(deck_text("tail"), {"v_tail": v_tail})
    _, text, seconds = simulate(out, "tail", deck)
    bias = echo_records(text, "tail_bias")[0]
    rows = echo_records(text, "tail_noise")
    f = np.array([row["f"] for row in rows])
    density = np.array([row["s"] for row in rows]) ** 2
    if f.size < 5 or np.any(np.diff(f) <= 0) or f[0] > BAND[0] or f[-1] < 1e10:
        raise BudgetError("tail run must cover the offsets and 10 GHz")
    white = float(density[-1])
    return {"current": bias["itail"], "white": white, "f": f, "low": np.clip(density - white, 0, None)}, seconds


def run_tank(out, point, f_osc):
    deck = set_params(deck_text("tank"), dict(band_params(point["band"]), vtune_level=ISF_VTUNE))
    deck = set_control(deck, r"^let f_osc = .*$", f"let f_osc = {f_osc:.6e}")
    _, text, seconds = simulate(out, "tank", deck)
    harmonics = {int(round(row["harmonic"])): row["s"] for row in echo_records(text, "tank_noise")}
    if sorted(harmonics) != [1, 3, 5]:
        raise BudgetError(f"tank run gave harmonics {sorted(harmonics)}, expected 1, 3 and 5")
    densities = [0.0] * 6
    for n, value in harmonics.items():
        densities[n] = value ** 2
    gate = echo_records(text, "gate_noise")
    gate_f = np.array([row["f"] for row in gate])
    gate_v = np.array([row["s"] for row in gate]) ** 2
    return {"densities": densities, "gate_f": gate_f, "gate_v2": gate_v}, seconds


def run_pump(out, vtune):
    deck = set_params(deck_text("pump"), {"v_lock": vtune})
    _, text, seconds = simulate(out, "pump", deck)
    rows = echo_records(text, "pump_noise")
    f = np.array([row["f"] for row in rows])
    density = np.array([row["s"] for row in rows]) ** 2
    if f.size < 5 or np.any(np.diff(f) <= 0):
        raise BudgetError("pump run gave too few noise points")
    return {"f": f, "density": density}, seconds


def divider_jitter(data, temperature):
    """Edge jitter of each divider stage from kT/C on its switching node over its slew.

    The noise of a switching node is taken as twice kT/C on each side (load and switching pair),
    so a differential CML output carries 4 kT/C.
    """
    stages = []
    kt = BOLTZMANN * (temperature + 273.15)
    for stage in DIVIDER_STAGES:
        if "column" in stage:
            t, v = data[stage["column"]]
            rise = crossings(t, v, True)
            rise = rise[rise > ISF_SETTLE]
            if rise.size < 2:
                raise BudgetError(f"{stage['name']}: no settled edges in the kick run")
            slopes = np.interp(rise + 0.25e-12, t, v) - np.interp(rise - 0.25e-12, t, v)
            slew = float(np.median(slopes) / 0.5e-12)
            noise = math.sqrt(4 * kt / stage["node_f"])
        else:
            slew = stage["slew_v_s"]
            noise = math.sqrt(2 * kt / stage["node_f"])
        if not slew > 0:
            raise BudgetError(f"{stage['name']}: slew {slew} V/s is not positive")
        stages.append({"name": stage["name"], "slew_v_s": slew, "jitter_s": noise / slew})
    return stages


# Budget

def budget(params, point, isf, core, tail, tank, pump, dividers, temperature, push, f=None):
    """One-sided output phase noise of each source in rad^2/Hz over f, and the oscillator's L."""
    f = band_grid() if f is None else np.asarray(f, dtype=float)
    carrier = point["target"]
    f_ref = params["reference"]
    kt4 = 4 * BOLTZMANN * (temperature + 273.15)
    loop, load = make_loop(params, point)
    gain = loop.open_loop(f)
    closed = np.abs(gain / (1 + gain)) ** 2
    error = np.abs(1 / (1 + gain)) ** 2

    # Oscillator: ISF of the I positive node over one cycle, and its shifts for the other nodes
    grid = np.arange(256) / 256
    scale = (carrier * isf["period"]) ** 2
    h = fourier_eval(isf["coefficients"], grid)

    def shifted(cycles):
        return np.roll(h, -int(round(cycles * grid.size)))

    white_core = np.interp(grid, np.arange(PHASES) / PHASES, core["white"], period=1)
    current = np.interp(grid, np.arange(PHASES) / PHASES, core["current"], period=1)
    share = current / (4 * np.mean(current))

    # Four core devices, equal by the symmetry of the two tanks. Their white noise goes through the
    # ISF of the collector node. At low frequency the coil and the secondary short a device's noise
    # current from vcc to the tail node, where it acts as tail current, so it goes through the pushing.
    core_white_l = 4 * cyclostationary_phase_noise(h, white_core, f) * scale
    core_low = np.mean(core["low"], axis=0)
    core_low = np.exp(np.interp(np.log(f), np.log(core["f"]), np.log(np.maximum(core_low, 1e-40))))
    core_low_l = push ** 2 * 4 * core_low / f ** 2 / 2

    # Tail noise splits into the four devices by their currents
    h_tail = sum(np.roll(share, -k * grid.size // 4) * shifted(k / 4) for k in range(4))

    # The tail's white noise near the carrier's harmonics goes through the ISF. Its low-frequency
    # noise goes through the measured pushing, because the current split at the DC bias points
    # leaves out how the amplitude settles and gets the pushing wrong in sign and size.
    tail_low = np.interp(np.log(f), np.log(tail["f"]), tail["low"])
    tail_white_l = np.mean(h_tail ** 2) * tail["white"] / (2 * (2 * np.pi * f) ** 2) * scale
    tail_low_l = push ** 2 * tail_low / f ** 2 / 2
    split = float(np.mean(h_tail)) / (2 * np.pi) * math.sqrt(scale)

    # Tank, bank, pre-buffers and loads, a differential Norton current on each tank
    h_diff = h - shifted(0.5)
    tank_l = 2 * stationary_phase_noise(h_diff, tank["densities"], f)

    # Varactor gate feeds move the frequency directly; their mean noise with equal weight
    gate_v2 = np.exp(np.interp(np.log(f), np.log(tank["gate_f"]), np.log(tank["gate_v2"])))
    gate_l = point["kvco"] ** 2 * gate_v2 / f ** 2 / 2

    # Scale each to the carrier: the kick run's period may differ from the target's
    oscillator_l = core_white_l + core_low_l + tail_white_l + tail_low_l + tank_l * scale + gate_l
    parts = {"core white": core_white_l, "core low-frequency": core_low_l, "tail white": tail_white_l,
             "tail low-frequency": tail_low_l, "tank": tank_l * scale, "varactor gates": gate_l}
    progress(f"tail current pushes the frequency by {push / 1e9:.1f} MHz/mA at the step "
             f"({split / 1e9:.1f} MHz/mA from the current split at the bias points)")
    oscillator = 2 * oscillator_l * error

    # Pump, on for the reset pulse of each reference cycle
    on_fraction = params["reset_pulse"] * f_ref
    pump_density = np.exp(np.interp(np.log(f), np.log(pump["f"]), np.log(pump["density"])))
    to_output = (2 * np.pi * DIVIDE / params["icp"]) ** 2 * closed
    pump_phase = on_fraction * pump_density * to_output

    # Filter resistors
    filt = params["filter"]
    r1_current, r3_vtune = filter_transfers(f, filt, load)
    r1_phase = kt4 * filt["r1"] * np.abs(r1_current) ** 2 * to_output
    r3_phase = kt4 * filt["r3"] * np.abs(r3_vtune) ** 2 * (point["kvco"] / f) ** 2 * error
    filter_phase = r1_phase + r3_phase

    # Dividers: white edge jitter sampled at the reference rate
    divider_variance = sum(stage["jitter_s"] ** 2 for stage in dividers)
    divider_phase = (2 * np.pi * carrier) ** 2 * divider_variance * 2 / f_ref * closed

    # Reference, flat, multiplied by N
    reference_phase = 2 * 10 ** (REFERENCE_DBC / 10) * DIVIDE ** 2 * closed

    spectra = {"oscillator": oscillator, "pump": pump_phase, "filter": filter_phase,
               "divider": divider_phase, "reference": reference_phase}
    return f, spectra, oscillator_l, parts, loop


def report(f, spectra, carrier):
    jitters = {name: jitter_seconds(f, density, carrier) for name, density in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in jitters.values()))
    return jitters, total


def plot(path, f, spectra, oscillator_l, corner):
    try:
        import matplotlib
    except ImportError:
        raise BudgetError("matplotlib is not installed, so --plot cannot run (make setup installs it)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    total = sum(spectra.values())
    for name in SOURCES:
        axes.semilogx(f, 10 * np.log10(spectra[name] / 2), label=name)
    axes.semilogx(f, 10 * np.log10(total / 2), "k", linewidth=2, label="total")
    axes.semilogx(f, 10 * np.log10(oscillator_l), "k:", label="oscillator, free running")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, {corner} (estimate)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True, help="params.json of the corner")
    parser.add_argument("--out", required=True, help="folder for the decks and results")
    parser.add_argument("--plot", help="PNG of the phase noise by source")
    args = parser.parse_args()

    try:
        params = load_params(args.params)
        out = Path(args.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
        corner = os.environ.get("SIGNOFF_CORNER") or params["corner"] or "unknown"
        if params["corner"] and params["corner"] != corner:
            raise BudgetError(f"{args.params} holds corner {params['corner']}, the run is at {corner}")
        point = lock_point(params)
        progress(f"jitter_ps is an estimate: ngspice devices are silent in transient, so the oscillator's "
                 f"phase noise comes from its impulse sensitivity and the devices' .noise, and the other "
                 f"sources from .noise or stated small-signal estimates, each shaped by the linear loop")
        progress(f"corner {corner}, lock at band {point['band']}, vtune {point['vtune']:.3f} V, "
                 f"Kvco {point['kvco'] / 1e9:.3f} GHz/V")

        kicks, push_start, data, seconds_isf = run_isf(out, point, params)
        isf = analyse_isf(kicks, data)
        push = pushing(isf["table"], kicks, data, push_start)
        f_osc = 1 / isf["period"]
        gamma_rms = isf["q_max"] * float(np.sqrt(np.mean(fourier_eval(isf["coefficients"], np.arange(256) / 256) ** 2)))
        progress(f"oscillator at {f_osc / 1e9:.4f} GHz, {isf['amplitude']:.3f} V a side, ISF rms {gamma_rms:.3f} "
                 f"(q_max {isf['q_max'] * 1e15:.1f} fC), fit residual {isf['residual_rms'] * isf['q_max']:.3f}, "
                 f"large over small kicks {isf['linearity']:.3f}")

        bias = bias_cycle(data, kicks)
        core, seconds_core = run_core(out, bias)
        tail, seconds_tail = run_tail(out, bias["tail"])
        tank, seconds_tank = run_tank(out, point, f_osc)
        pump, seconds_pump = run_pump(out, point["vtune"])
        dividers = divider_jitter(data, temperature)
        minutes = (seconds_isf + seconds_core + seconds_tail + seconds_tank + seconds_pump) / 60
        progress(f"decks took {minutes:.2f} minutes of one core")
        progress(f"core current {np.min(core['current']) * 1e3:.2f} to {np.max(core['current']) * 1e3:.2f} mA "
                 f"through the cycle, tail {tail['current'] * 1e3:.2f} mA")
        for stage in dividers:
            progress(f"{stage['name']}: slew {stage['slew_v_s'] / 1e9:.1f} V/ns, edge jitter "
                     f"{stage['jitter_s'] * 1e15:.1f} fs")

        f, spectra, oscillator_l, parts, loop = budget(params, point, isf, core, tail, tank, pump, dividers,
                                                       temperature, push)
        figures = loop.figures()
        progress(f"loop at the lock point: bandwidth {figures['bandwidth_mhz']:.2f} MHz, "
                 f"phase margin {figures['phase_margin_deg']:.1f} degrees")
        at = int(np.argmin(np.abs(f - OFFSET_REPORT)))
        for name, values in parts.items():
            progress(f"oscillator {name}: {10 * math.log10(values[at]):.1f} dBc/Hz at 1 MHz")
        progress("white densities near the carrier's harmonics give the 1/f^2 region through the ISF; "
                 "the low-frequency noise of the core and tail devices and their bias (flicker and the base "
                 "and bias networks' thermal noise, from .noise at the offsets) goes through the measured "
                 "pushing, and its flicker gives the 1/f^3 region")
        jitters, total = report(f, spectra, point["target"])

        l_1mhz = 10 * math.log10(oscillator_l[at])
        print(f"vco_phase_noise_1mhz_dbc_hz = {l_1mhz:.2f}")
        for name in SOURCES:
            print(f"jitter_{name}_ps = {jitters[name] * 1e12:.4f}")
        print(f"jitter_ps = {total * 1e12:.4f}")

        summary = {
            "corner": corner, "estimate": True, "band_hz": list(BAND), "lock": point,
            "vco_phase_noise_1mhz_dbc_hz": l_1mhz, "jitter_ps": total * 1e12,
            "jitter_by_source_ps": {name: value * 1e12 for name, value in jitters.items()},
            "isf_linearity": isf["linearity"], "isf_gamma_rms": gamma_rms, "minutes": minutes,
            "tail_pushing_hz_per_a": push,
            "divider_edge_jitter_fs": {stage["name"]: stage["jitter_s"] * 1e15 for stage in dividers},
        }
        (out / "noise_budget.json").write_text(json.dumps(summary, indent=1) + "\n")
        header = "offset_hz," + ",".join(SOURCES) + ",oscillator_free_running_l"
        rows = np.column_stack([f] + [spectra[name] for name in SOURCES] + [oscillator_l])
        np.savetxt(out / "phase_noise.csv", rows[::40], delimiter=",", header=header, comments="", fmt="%.6e")
        if args.plot:
            plot(args.plot, f, spectra, oscillator_l, corner)
            progress(f"plot written to {args.plot}")
    except BudgetError as error:
        print(f"noise_budget: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
