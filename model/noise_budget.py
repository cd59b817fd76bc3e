#!/usr/bin/env python3
"""Phase-noise and jitter budget"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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

# DC currents into each node for its sensitivity, each moving the node by 15 to 80 mV, and the
# cycles before the first kick over which the frequency and the node voltages are read. One base
# takes a current of each sign, because moving one base alone unbalances the pairs and the frequency
# follows the square of that (+2.4 MHz for +77 mV at tt, where the linear part is about -0.3 MHz).
INJECTIONS = {
    "vbb": ("xosc.xcore.vbb", 20e-6),
    "base": ("xosc.xcore.xpi.b_p", 5e-6),
    "base_minus": ("xosc.xcore.xpi.b_p", -5e-6),
    "gate_a": ("xosc.xbi.xva.vap", 1e-6),
    "gate_b": ("xosc.xbi.xva.vbp", 1e-6),
}
SENSE_CYCLES = 14

# Devices whose low-frequency noise is counted, by the node through which it moves the frequency.
# The base group holds one side of one pair; the other three sides count alike by symmetry.
DEVICE_GROUPS = {
    "tail": ("xosc.xtail.", "xbias.", "xiref"),
    "vbb": ("xosc.xcore.xbb.",),
    "base": ("xosc.xcore.xpi.xqp", "xosc.xcore.xpi.xsp", "xosc.xcore.xpi.xrp", "xosc.xcore.xpi.xrep"),
    "gates": ("xosc.xbi.xva.", "xosc.xbq.xva."),
}
GROUP_OUTPUTS = {"tail": ("tail", 1), "vbb": ("vbb", 1), "base": ("base", 4), "gates": ("gates", 1)}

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
GROUP_NAMES = {"tail": "tail low-frequency", "vbb": "vbb low-frequency", "base": "core sides low-frequency",
               "gates": "varactor gates"}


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
    checked["raw"] = params
    checked["corner"] = str(params.get("corner", ""))
    checked["thermal"] = dict(THERMAL_DEFAULT)
    for key in THERMAL_DEFAULT:
        if isinstance(vco.get(key), (int, float)):
            checked["thermal"][key] = float(vco[key])
    return checked


def tail_code(params):
    """The tail code at which the sequencer stops: the first whose amplitude reaches amp_low."""
    vco = params["raw"].get("vco", {})
    amplitudes, low = vco.get("amplitude_by_code_v"), vco.get("amp_low_v")
    if not isinstance(amplitudes, list) or not amplitudes or not isinstance(low, (int, float)):
        raise BudgetError("params need vco.amplitude_by_code_v and vco.amp_low_v for the tail code")
    for code, amplitude in enumerate(amplitudes):
        if isinstance(amplitude, (int, float)) and amplitude >= low:
            return code
    return len(amplitudes) - 1


def lock_points(params):
    """The lock points of the lowest and the highest loop bandwidth, as the linear loop finds them
    over every target, band and trim the sequencer can pick."""
    try:
        points = loop_linear.lock_points_from_params(params["raw"], loop_linear.SLOPE_NOMINAL)
    except (loop_linear.ParamsError, KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"no lock points: {error}") from None
    points = [point for point in points if LOCK_WINDOW[0] <= point["vtune"] <= LOCK_WINDOW[1]]
    if not points:
        raise BudgetError(f"no band locks within {LOCK_WINDOW[0]} to {LOCK_WINDOW[1]} V")
    chosen = {"lowest bandwidth": min(points, key=lambda point: point["bandwidth_mhz"]),
              "highest bandwidth": max(points, key=lambda point: point["bandwidth_mhz"])}
    result = {}
    for name, point in chosen.items():
        result[name] = {"band": int(point["band"]), "vtune": float(point["vtune"]), "kvco": float(point["kvco"]),
                        "target": float(point["target"]), "icp": float(point["icp"]), "trim": int(point["code"]),
                        "bandwidth_mhz": float(point["bandwidth_mhz"]), "name": name}
    return result


def make_loop(params, point):
    load = params["load"]
    values = tuple(float(np.interp(point["vtune"], load[:, 0], load[:, column])) for column in (1, 2, 3))
    loop = loop_linear.Loop(point.get("icp", params["icp"]), point["kvco"], load=values, **params["filter"])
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
    # Count the CPU time of this run alone, not the wall time, which follows the machine's load, nor
    # the other lock point's runs beside it. Keep the messages apart from the echoed results, since a
    # note on stderr can land inside an echoed line.
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as messages:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=messages)
        _, code, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(code)
    status = process.returncode
    seconds = usage.ru_utime + usage.ru_stime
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


ISF_NAMES = ["tank", "quad", "v(xosc.ti_p)", "v(xosc.xcore.xpi.b_p)", "v(xosc.xcore.xpi.k_p)", "v(xosc.ei_p)",
             "v(xosc.tail)", "div1", "div2", "v(xosc.xcore.xpi.xqp.t)", "tail_t", "v(xosc.xcore.vbb)", "gate_a",
             "gate_b"]


def code_params(code):
    return {f"tail_code{bit}": (code >> bit) & 1 for bit in range(3)}


def oscillator_run(out, name, point, params, code, stop, source):
    values = dict(band_params(point["band"]), **code_params(code), vtune_level=point["vtune"], tstop=stop,
                  **params["thermal"])
    deck = set_params(deck_text("isf"), values)
    folder, _, seconds = simulate(out, name, deck, {"kicks.spice": source})
    try:
        data = measure.read_wrdata(folder / "isf.dat", ISF_NAMES)
    except measure.MeasureError as error:
        raise BudgetError(str(error)) from None
    return data, seconds


def run_isf(out, point, params, code, tag):
    period = 1 / point["target"]
    kicks = kick_schedule(period)
    push_start = kicks[-1][0] + PAIR_GAP * period + PUSH_DELAY
    stop = push_start + PUSH_SETTLE + PUSH_WINDOW
    progress(f"kick run: band {point['band']} at {point['vtune']:.3f} V, tail code {code}, {KICK_PAIRS} pairs of "
             f"{KICK_CHARGE * 1e15:.1f} and {KICK_CHARGE * KICK_RATIO * 1e15:.1f} fC kicks into the I tank, "
             f"{stop * 1e9:.1f} ns")
    data, seconds = oscillator_run(out, f"{tag}_isf", point, params, code, stop, kick_source(kicks, push_start))
    return kicks, push_start, data, seconds


def run_injections(out, point, params, code, tag):
    """One short run of the oscillator for each node of INJECTIONS, its DC current in from the start."""
    runs, seconds = {}, 0.0
    stop = ISF_SETTLE + 0.1e-9
    for name, (node, current) in INJECTIONS.items():
        source = f"* sensitivity injection\niinject 0 {node} dc {current:.6e}\n"
        data, spent = oscillator_run(out, f"{tag}_inject_{name}", point, params, code, stop, source)
        runs[name] = data
        seconds += spent
    return runs, seconds


def window_reading(data, period):
    """Frequency and the mean of every column over the whole cycles of the window before the first kick."""
    t, tank = data["tank"]
    start = ISF_SETTLE - (SENSE_CYCLES + 0.25) * period
    stop = ISF_SETTLE - 0.25 * period
    rise = crossings(t, tank, True)
    rise = rise[(rise >= start) & (rise <= stop)]
    if rise.size < SENSE_CYCLES // 2:
        raise BudgetError(f"only {rise.size} cycles in the sensitivity window")
    reading = {"frequency": 1 / np.polyfit(np.arange(rise.size), rise, 1)[0]}
    for name, (times, values) in data.items():
        chosen = (times >= rise[0]) & (times <= rise[-1])
        if np.count_nonzero(chosen) < 10:
            raise BudgetError(f"{name}: too few samples in the sensitivity window")
        times, values = times[chosen], values[chosen]
        area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
        reading[name] = float(area / (times[-1] - times[0]))
    return reading


def sensitivities(reference, runs, period):
    """Frequency per ampere at vbb and at one base, and per volt of each varactor half's gates.

    Each run reads against the kick run over the same window before its first kick, so that both
    share the start-up and the thermal drift. A gate injection moves its own gate most, its partner
    and the other half's gates through the shared divider, so the two halves' sensitivities are
    solved from the two runs together.
    """
    base = window_reading(reference, period)
    readings = {name: window_reading(data, period) for name, data in runs.items()}
    moved = {name: {key: reading[key] - base[key] for key in ("frequency", "gate_a", "gate_b",
                                                                "v(xosc.xcore.vbb)", "v(xosc.xcore.xpi.b_p)")}
             for name, reading in readings.items()}
    result = {"moved": moved, "reference_hz": base["frequency"]}
    result["vbb"] = moved["vbb"]["frequency"] / INJECTIONS["vbb"][1]
    # One base: a line and a square in its own voltage through both runs, the line per ampere of the
    # pair of currents
    volts = np.array([moved[name]["v(xosc.xcore.xpi.b_p)"] for name in ("base", "base_minus")])
    if not volts[0] > 0 > volts[1]:
        raise BudgetError(f"the base injections moved the base by {volts[0] * 1e3:.2f} and {volts[1] * 1e3:.2f} mV")
    line, square = np.linalg.solve(np.column_stack([volts, volts ** 2]),
                                   [moved["base"]["frequency"], moved["base_minus"]["frequency"]])
    ohms = (volts[0] - volts[1]) / (INJECTIONS["base"][1] - INJECTIONS["base_minus"][1])
    result["base"] = float(line * ohms)
    result["base_hz_per_v"], result["base_square_hz_per_v2"] = float(line), float(square)
    shifts = np.array([[moved[name]["gate_a"], moved[name]["gate_b"]] for name in ("gate_a", "gate_b")])
    if abs(np.linalg.det(shifts)) < 1e-3 * np.max(np.abs(shifts)) ** 2:
        raise BudgetError("the two gate injections moved the halves alike, so their sensitivities cannot be told apart")
    half = np.linalg.solve(shifts, [moved["gate_a"]["frequency"], moved["gate_b"]["frequency"]])
    result["gate_a"], result["gate_b"] = (float(value) for value in half)
    return result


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
    points["vbb"] = float(np.mean(data["v(xosc.xcore.vbb)"][1][window]))
    return points


def run_core(out, bias, tag=""):
    """White collector current density of one core device at each bias point of the cycle."""
    deck = set_params(deck_text("core"), {"t_core": bias["t_core"], "v_vbb": bias["vbb"]})
    half = PHASES // 2
    for name, key in (("vc_phase", "collector"), ("vb_phase", "base"), ("ve_phase", "emitter")):
        for suffix, shift in (("", 0), ("n", half)):
            words = " ".join(f"{value:.6f}" for value in np.roll(bias[key], -shift))
            label = name.replace("_phase", f"{suffix}_phase")
            deck = set_control(deck, rf"^compose {label} values .*$", f"compose {label} values {words}")
    deck = set_control(deck, r"^set phases = .*$", "set phases = ( " + " ".join(str(k) for k in range(PHASES)) + " )")
    _, text, seconds = simulate(out, f"{tag}_core" if tag else "core", deck)
    biases = echo_records(text, "core_bias")
    noises = echo_records(text, "core_noise")
    if len(biases) != PHASES or len(noises) != PHASES:
        raise BudgetError(f"core run gave {len(biases)} bias points and {len(noises)} noise points of {PHASES}")
    white = np.zeros(PHASES)
    for row in noises:
        phase = int(round(row["phase"]))
        if not 0 <= phase < PHASES or white[phase] != 0:
            raise BudgetError(f"core run gave an unexpected point at phase {row['phase']}")
        white[phase] = row["s"] ** 2
    if not np.all(white > 0):
        raise BudgetError("core run left phases out")
    current = np.array([row["ic"] for row in sorted(biases, key=lambda row: row["phase"])])
    return {"current": current, "white": white}, seconds


def run_tail(out, v_tail, code, tag=""):
    """White current density of the tail block near the carrier's harmonics."""
    deck = set_params(deck_text("tail"), dict(v_tail=v_tail, **code_params(code)))
    _, text, seconds = simulate(out, f"{tag}_tail" if tag else "tail", deck)
    bias = echo_records(text, "tail_bias")[0]
    rows = echo_records(text, "tail_noise")
    f = np.array([row["f"] for row in rows])
    density = np.array([row["s"] for row in rows]) ** 2
    if f.size < 5 or np.any(np.diff(f) <= 0) or f[-1] < 1e10:
        raise BudgetError("tail run must reach 10 GHz")
    return {"current": bias["itail"], "white": float(density[-1])}, seconds


def run_tank(out, point, f_osc, code, tag=""):
    deck = set_params(deck_text("tank"), dict(band_params(point["band"]), **code_params(code),
                                              vtune_level=point["vtune"]))
    deck = set_control(deck, r"^let f_osc = .*$", f"let f_osc = {f_osc:.6e}")
    _, text, seconds = simulate(out, f"{tag}_tank" if tag else "tank", deck)
    harmonics = {int(round(row["harmonic"])): row["s"] for row in echo_records(text, "tank_noise")}
    if sorted(harmonics) != [1, 3, 5]:
        raise BudgetError(f"tank run gave harmonics {sorted(harmonics)}, expected 1, 3 and 5")
    densities = [0.0] * 6
    for n, value in harmonics.items():
        densities[n] = value ** 2
    return {"densities": densities}, seconds


# Low-frequency noise by device

def read_noise_raw(path):
    """Frequency, input and output noise and each device's output noise (densities, not squared)
    from an ASCII raw file of a noise analysis run with one point per summary."""
    if not Path(path).is_file():
        raise BudgetError(f"{path}: not written")
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        head = lines.index("Variables:")
        names = [lines[head + 1 + k].split()[1] for k in range(count)]
        values = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise BudgetError(f"{path}: not a noise raw file") from None
    words = " ".join(lines[values + 1:]).split()
    if len(words) != points * (count + 1) or points < 2:
        raise BudgetError(f"{path}: {len(words)} values for {points} points of {count} vectors")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise BudgetError(f"{path}: unreadable values") from None
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, table[:, index])
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise BudgetError(f"{path}: no {name}")
    devices = {}
    for name, column in columns.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        # A generator of a device is the device's own vector with a suffix
        if "_" in name[7:] and name.rsplit("_", 1)[0] in columns:
            continue
        devices[device_label(name[7:])] = column
    return columns["frequency"], columns["inoise_spectrum"], columns["onoise_spectrum"], devices


def device_label(name):
    """Instance path of a device from its noise vector name: q.xosc.xtail.xq0a.qnpn13g2 gives
    xosc.xtail.xq0a."""
    parts = name.split(".")
    if len(parts) > 2 and len(parts[0]) == 1:
        parts = parts[1:-1]
    return ".".join(parts)


def group_of(label):
    for group, prefixes in DEVICE_GROUPS.items():
        if any(label.startswith(prefix) for prefix in prefixes):
            return group
    return None


def frequency_noise(outputs, sense):
    """Frequency noise density (Hz^2/Hz) of each counted device on the offsets of the DC run.

    For the tail, vbb and the base, a device's output noise over the test current's transfer is the
    current that would do the same at the injection node, and the injection's sensitivity turns it
    into frequency. The gates' output is already in Hz. The base's devices stand for the four sides
    of the two pairs, which are alike by symmetry.
    """
    f = None
    noise = {}
    for group, (output, weight) in GROUP_OUTPUTS.items():
        grid, inoise, onoise, devices = outputs[output]
        if f is None:
            f = grid
        elif grid.shape != f.shape or not np.allclose(grid, f, rtol=1e-6):
            raise BudgetError("the DC run's analyses do not share their offsets")
        if group == "gates":
            scale = np.ones_like(grid)
        else:
            if np.any(inoise <= 0) or np.any(onoise <= 0):
                raise BudgetError(f"{group}: the DC run gave no transfer from the test current")
            scale = sense[group] * inoise / onoise
        counted = [label for label in devices if group_of(label) == group]
        if not counted:
            raise BudgetError(f"{group}: the DC run lists none of its devices")
        for label in counted:
            noise[label] = (weight * (scale * devices[label]) ** 2, group)
    return f, noise


def run_dc(out, point, code, sense, tag=""):
    values = dict(band_params(point["band"]), **code_params(code), vtune_level=point["vtune"],
                  s_gate_a=sense["gate_a"] / 2, s_gate_b=sense["gate_b"] / 2)
    deck = set_params(deck_text("dc"), values)
    folder, text, seconds = simulate(out, f"{tag}_dc" if tag else "dc", deck)
    bias = echo_records(text, "dc_bias")[0]
    outputs = {name: read_noise_raw(folder / f"dc_{name}.raw") for name in ("tail", "vbb", "base", "gates")}
    f, noise = frequency_noise(outputs, sense)
    return {"f": f, "devices": noise, "bias": bias}, seconds


def run_pump(out, vtune, trim, tag=""):
    deck = set_params(deck_text("pump"), {"v_lock": vtune, "trim0_level": trim & 1, "trim1_level": trim >> 1})
    _, text, seconds = simulate(out, f"{tag}_pump" if tag else "pump", deck)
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

def budget(params, point, isf, core, tail, tank, pump, dividers, temperature, low, f=None):
    """One-sided output phase noise of each source in rad^2/Hz over f, the oscillator's L, its parts
    and each counted device's L."""
    f = band_grid() if f is None else np.asarray(f, dtype=float)
    carrier = point["target"]
    f_ref = params["reference"]
    icp = point.get("icp", params["icp"])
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

    # Four core devices, equal by the symmetry of the two tanks, their white noise through the ISF
    core_white_l = 4 * cyclostationary_phase_noise(h, white_core, f) * scale

    # The tail's white noise near the carrier's harmonics splits into the four devices by their currents
    h_tail = sum(np.roll(share, -k * grid.size // 4) * shifted(k / 4) for k in range(4))
    tail_white_l = np.mean(h_tail ** 2) * tail["white"] / (2 * (2 * np.pi * f) ** 2) * scale

    # Tank, bank, pre-buffers and loads, a differential Norton current on each tank
    h_diff = h - shifted(0.5)
    tank_l = 2 * stationary_phase_noise(h_diff, tank["densities"], f) * scale

    # Low-frequency noise of each counted device through its node's measured sensitivity
    devices = {}
    log_f = np.log(low["f"])
    for label, (density, group) in low["devices"].items():
        fm = np.exp(np.interp(np.log(f), log_f, np.log(np.maximum(density, 1e-60))))
        devices[label] = (fm / f ** 2 / 2, group)
    parts = {"core white": core_white_l, "tail white": tail_white_l, "tank": tank_l}
    for group, name in GROUP_NAMES.items():
        parts[name] = sum((value for value, owner in devices.values() if owner == group), np.zeros_like(f))
    oscillator_l = sum(parts.values())
    oscillator = 2 * oscillator_l * error

    # Pump, on for the reset pulse of each reference cycle
    on_fraction = params["reset_pulse"] * f_ref
    pump_density = np.exp(np.interp(np.log(f), np.log(pump["f"]), np.log(pump["density"])))
    to_output = (2 * np.pi * DIVIDE / icp) ** 2 * closed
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
    shares = {"error": error, "devices": devices}
    return f, spectra, oscillator_l, parts, loop, shares


def report(f, spectra, carrier):
    jitters = {name: jitter_seconds(f, density, carrier) for name, density in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in jitters.values()))
    return jitters, total


def device_shares(f, oscillator_l, parts, shares, total_jitter, carrier):
    """Each counted device's and each white part's L at 1 MHz, its share of the oscillator's L there
    and its share of the output jitter's variance, largest first."""
    at = int(np.argmin(np.abs(f - OFFSET_REPORT)))
    rows = []
    entries = [(f"{label} x4" if group == "base" else label, value)
               for label, (value, group) in shares["devices"].items()]
    entries += [(f"{name} (ISF)", parts[name]) for name in ("core white", "tail white", "tank")]
    for label, density in entries:
        variance = jitter_seconds(f, 2 * density * shares["error"], carrier) ** 2
        rows.append({"device": label, "l_1mhz_dbc_hz": 10 * math.log10(max(density[at], 1e-30)),
                     "share_l_pct": 100 * density[at] / oscillator_l[at],
                     "share_jitter_pct": 100 * variance / total_jitter ** 2})
    return sorted(rows, key=lambda row: -row["share_l_pct"])


def plot(path, f, spectra, oscillator_l, parts, title):
    try:
        import matplotlib
    except ImportError:
        raise BudgetError("matplotlib is not installed, so --plot cannot run (make setup installs it)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    total = sum(spectra.values())
    for name in SOURCES:
        axes.semilogx(f, 10 * np.log10(spectra[name] / 2), label=name)
    axes.semilogx(f, 10 * np.log10(total / 2), "k", linewidth=2, label="total")
    axes.semilogx(f, 10 * np.log10(oscillator_l), "k:", label="oscillator, free running")
    for name in ("tail low-frequency", "varactor gates", "core sides low-frequency", "core white"):
        axes.semilogx(f, 10 * np.log10(np.maximum(parts[name], 1e-30)), "--", linewidth=0.8,
                      label=f"free running: {name}")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6.5, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def run_point(out, params, point, code, corner, temperature, tag):
    """Every deck and the budget at one lock point; returns its summary and what the plot needs."""
    seconds = {}
    kicks, push_start, data, seconds["isf"] = run_isf(out, point, params, code, tag)
    isf = analyse_isf(kicks, data)
    push = pushing(isf["table"], kicks, data, push_start)
    f_osc = 1 / isf["period"]
    gamma_rms = isf["q_max"] * float(np.sqrt(np.mean(fourier_eval(isf["coefficients"], np.arange(256) / 256) ** 2)))
    progress(f"{tag}: oscillator at {f_osc / 1e9:.4f} GHz, {isf['amplitude']:.3f} V a side, ISF rms {gamma_rms:.3f} "
             f"(q_max {isf['q_max'] * 1e15:.1f} fC), fit residual {isf['residual_rms'] * isf['q_max']:.3f}, "
             f"large over small kicks {isf['linearity']:.3f}")

    runs, seconds["injections"] = run_injections(out, point, params, code, tag)
    sense = sensitivities(data, runs, isf["period"])
    sense["tail"] = push
    progress(f"{tag}: sensitivities by injection at each node, read against the kick run over "
             f"{SENSE_CYCLES} cycles before its first kick (reference {sense['reference_hz'] / 1e9:.4f} GHz):")
    progress(f"{tag}:   tail {push / 1e9:.2f} MHz/mA (a {PUSH_CURRENT * 1e3:.2f} mA step after the kicks)")
    for name in INJECTIONS:
        moved = sense["moved"][name]
        node, current = INJECTIONS[name]
        unit = {"vbb": f"{sense['vbb'] / 1e9:.2f} MHz/mA",
                "base": f"{sense['base_hz_per_v'] / 1e6:.2f} MHz/V and {sense['base_square_hz_per_v2'] / 1e6:.0f} "
                        f"MHz/V^2 in the base voltage from both signs, {sense['base'] / 1e9:.2f} MHz/mA",
                "base_minus": "read with the run above",
                "gate_a": f"{sense['gate_a'] / 1e6:.1f} MHz/V of the I bank's half a gates",
                "gate_b": f"{sense['gate_b'] / 1e6:.1f} MHz/V of the I bank's half b gates"}[name]
        progress(f"{tag}:   {name} ({current * 1e6:.0f} uA into {node}): {moved['frequency'] / 1e6:+.3f} MHz, "
                 f"vbb {moved['v(xosc.xcore.vbb)'] * 1e3:+.2f} mV, "
                 f"base {moved['v(xosc.xcore.xpi.b_p)'] * 1e3:+.2f} mV, "
                 f"gates a {moved['gate_a'] * 1e3:+.2f} mV, b {moved['gate_b'] * 1e3:+.2f} mV; {unit}")

    bias = bias_cycle(data, kicks)
    core, seconds["core"] = run_core(out, bias, tag)
    tail, seconds["tail"] = run_tail(out, bias["tail"], code, tag)
    tank, seconds["tank"] = run_tank(out, point, f_osc, code, tag)
    pump, seconds["pump"] = run_pump(out, point["vtune"], point["trim"], tag)
    low, seconds["dc"] = run_dc(out, point, code, sense, tag)
    dividers = divider_jitter(data, temperature)
    minutes = sum(seconds.values()) / 60
    progress(f"{tag}: decks took {minutes:.2f} minutes of one core")
    progress(f"{tag}: core current {np.min(core['current']) * 1e3:.2f} to {np.max(core['current']) * 1e3:.2f} mA "
             f"through the cycle, tail block {tail['current'] * 1e3:.2f} mA at {bias['tail']:.3f} V")

    f, spectra, oscillator_l, parts, loop, shares = budget(params, point, isf, core, tail, tank, pump, dividers,
                                                           temperature, low)
    figures = loop.figures()
    at = int(np.argmin(np.abs(f - OFFSET_REPORT)))
    jitters, total = report(f, spectra, point["target"])
    l_1mhz = 10 * math.log10(oscillator_l[at])
    progress(f"{tag}: loop bandwidth {figures['bandwidth_mhz']:.2f} MHz, phase margin "
             f"{figures['phase_margin_deg']:.1f} degrees at trim {point['trim']}")
    for name, values in parts.items():
        progress(f"{tag}: oscillator {name}: {10 * math.log10(max(values[at], 1e-30)):.1f} dBc/Hz at 1 MHz")
    rows = device_shares(f, oscillator_l, parts, shares, total, point["target"])
    heading = (f"{corner}, {point['name']} (band {point['band']}, vtune {point['vtune']:.3f} V, "
               f"{point['target'] / 1e9:.2f} GHz, trim {point['trim']}, bandwidth {figures['bandwidth_mhz']:.2f} MHz): "
               f"oscillator {l_1mhz:.1f} dBc/Hz at 1 MHz, jitter {total * 1e12:.4f} ps")
    lines = [f"noise_by_device: {heading}"]
    lines.append(f"noise_by_device: {'device':44s} {'dBc/Hz':>8s} {'% of L':>7s} {'% of jitter':>11s}")
    shown = [row for row in rows if row["share_l_pct"] >= 0.5 or row["share_jitter_pct"] >= 0.5]
    for row in shown:
        lines.append(f"noise_by_device: {row['device']:44s} {row['l_1mhz_dbc_hz']:8.1f} {row['share_l_pct']:7.1f} "
                     f"{row['share_jitter_pct']:11.2f}")
    rest = [row for row in rows if row not in shown]
    lines.append(f"noise_by_device: {f'{len(rest)} further devices':44s} {'':8s} "
                 f"{sum(row['share_l_pct'] for row in rest):7.1f} {sum(row['share_jitter_pct'] for row in rest):11.2f}")
    for name in SOURCES:
        lines.append(f"noise_by_device: {'loop source: ' + name:44s} {'':8s} {'':7s} "
                     f"{100 * jitters[name] ** 2 / total ** 2:11.2f}")
    lines.append(f"vco_phase_noise_1mhz_dbc_hz = {l_1mhz:.2f}")
    for name in SOURCES:
        lines.append(f"jitter_{name}_ps = {jitters[name] * 1e12:.4f}")
    lines.append(f"jitter_ps = {total * 1e12:.4f}")

    summary = {
        "lock": point, "tail_code": code, "bandwidth_mhz": figures["bandwidth_mhz"],
        "vco_phase_noise_1mhz_dbc_hz": l_1mhz, "jitter_ps": total * 1e12,
        "jitter_by_source_ps": {name: value * 1e12 for name, value in jitters.items()},
        "oscillator_parts_1mhz_dbc_hz": {name: 10 * math.log10(max(values[at], 1e-30))
                                         for name, values in parts.items()},
        "by_device": rows, "isf_linearity": isf["linearity"], "isf_gamma_rms": gamma_rms, "minutes": minutes,
        "sensitivity": {"tail_hz_per_a": push, "vbb_hz_per_a": sense["vbb"], "base_hz_per_a": sense["base"],
                        "base_hz_per_v": sense["base_hz_per_v"], "base_square_hz_per_v2": sense["base_square_hz_per_v2"],
                        "gate_a_hz_per_v": sense["gate_a"], "gate_b_hz_per_v": sense["gate_b"],
                        "moved": sense["moved"]},
        "divider_edge_jitter_fs": {stage["name"]: stage["jitter_s"] * 1e15 for stage in dividers},
    }
    title = (f"Output phase noise by source, {corner}, {point['name']} ({figures['bandwidth_mhz']:.2f} MHz), "
             f"estimate")
    return summary, lines, (f, spectra, oscillator_l, parts, title)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True, help="params.json of the corner")
    parser.add_argument("--out", required=True, help="folder for the decks and results")
    parser.add_argument("--plot", help="PNG of the phase noise by source at the lock point of the larger jitter")
    args = parser.parse_args()

    try:
        params = load_params(args.params)
        out = Path(args.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
        corner = os.environ.get("SIGNOFF_CORNER") or params["corner"] or "unknown"
        if params["corner"] and params["corner"] != corner:
            raise BudgetError(f"{args.params} holds corner {params['corner']}, the run is at {corner}")
        points = lock_points(params)
        code = tail_code(params)
        progress("jitter_ps is an estimate: ngspice devices are silent in transient, so the oscillator's phase "
                 "noise comes from its impulse sensitivity and the devices' .noise, the low-frequency noise "
                 "through each node's sensitivity measured by injection there, and the other sources from .noise "
                 "or stated small-signal estimates, each shaped by the linear loop")
        for point in points.values():
            progress(f"corner {corner}, {point['name']}: band {point['band']}, vtune {point['vtune']:.3f} V at "
                     f"{point['target'] / 1e9:.2f} GHz, Kvco {point['kvco'] / 1e9:.3f} GHz/V, trim {point['trim']}, "
                     f"{point['bandwidth_mhz']:.2f} MHz; tail code {code}")

        # Run the two lock points side by side, one ngspice each, as the bench's own decks run
        summaries, drawings = {}, {}
        with ThreadPoolExecutor(len(points)) as pool:
            futures = {name: pool.submit(run_point, out, params, point, code, corner, temperature, name.split()[0])
                       for name, point in points.items()}
        for name, future in futures.items():
            summaries[name], lines, drawings[name] = future.result()
            print("\n".join(lines), flush=True)

        worst = max(summaries, key=lambda name: summaries[name]["jitter_ps"])
        summary = {"corner": corner, "estimate": True, "band_hz": list(BAND), "points": summaries,
                   "jitter_ps": summaries[worst]["jitter_ps"], "worst_point": worst,
                   "minutes": sum(item["minutes"] for item in summaries.values())}
        (out / "noise_budget.json").write_text(json.dumps(summary, indent=1) + "\n")
        for name, (f, spectra, oscillator_l, parts, _) in drawings.items():
            header = "offset_hz," + ",".join(SOURCES) + ",oscillator_free_running_l," + ",".join(
                part.replace(" ", "_") for part in parts)
            rows = np.column_stack([f] + [spectra[source] for source in SOURCES] + [oscillator_l]
                                   + list(parts.values()))
            np.savetxt(out / f"phase_noise_{name.split()[0]}.csv", rows[::40], delimiter=",", header=header,
                       comments="", fmt="%.6e")
        progress(f"decks took {summary['minutes']:.2f} minutes of one core at both lock points")
        if args.plot:
            f, spectra, oscillator_l, parts, title = drawings[worst]
            plot(args.plot, f, spectra, oscillator_l, parts, title)
            progress(f"plot of the {worst} point written to {args.plot}")
    except BudgetError as error:
        print(f"noise_budget: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
