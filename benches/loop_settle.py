#!/usr/bin/env python3
"""Settling run of the two-run scheme"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402

DECK = ROOT / "benches" / "loop_settle.sp"
DIVIDE = 32
REF_PERIOD = 3.2e-9
TARGET_HZ = DIVIDE / REF_PERIOD
WINDOW = 8
LOCK_LIMIT_PS = 20.0
VECTORS = ["v(ref_pfd)", "v(fb)", "v(vtune)", "v(vdd)", "v(cp_ready)"]

# The run goes on a reference cycle at a time until every error of the last two windows lies
# within 1 ps of the one a window earlier. It fails at the cycle limit. The ss_hot run on the 0.45
# to 0.6 V secant and trim 1 still moved 0.15 ps a cycle after 100 cycles, with a slow pole near
# 113 cycles.
CYCLES = 320
LEAST_CYCLES = 32
AGREE_PS = 1.0
AGREE_PAIRS = 2

# The deck stops on its own edge times, and the bench checks the agreement again on the written
# record, whose interpolation moved an edge by 0.001 ps at ff_cold (1.0009 ps read where the deck
# stopped on 1.0000 ps). The deck therefore stops this far inside the limit.
READ_MARGIN_PS = 0.02

# Points that the oscillator is fitted on lie within this of the lock point
LOCAL_SPAN = 0.05
LOCAL_MIN_SPREAD = 0.008

# Varactor load is fitted from below the loop's crossover to past the reference frequency
LOAD_SPAN = (1e6, 1e9)

# Calibration on the transistor oscillator
BANDS = 8
VTUNE_LOW, VTUNE_HIGH = 0.35, 0.75
CALIBRATION_LEVELS = (0.45, 0.65)
RAMP = 0.3e-9
RELEASE = 18e-9

# Tail code held as a preset of the sequencer's outputs, the amplitude calibration's code on the lock
# band or one above it (qvco bench). The loop bench's calibration checks amp_low at it. At ss_hot
# code 4 leaves the lock band at 0.453 V a side with amp_low still low, so the preset is 5.
TAIL_CODE = {"tt": 3, "ss_hot": 5, "ff_cold": 2}
STEP = 2e-12
FIRST_HOLD = 34e-9
SECOND_HOLD = 16e-9
READ_WINDOW = 3e-9


class SettleError(Exception):
    pass


def fit_points(points, vtune):
    """Straight line through (vtune, Hz) points: frequency at vtune and gain in Hz/V."""
    table = _point_table(points)
    if not math.isfinite(vtune):
        raise SettleError("vtune not finite")
    gain, offset = _line(table)
    return offset + gain * vtune, gain


def local_fit(points, target=TARGET_HZ, span=LOCAL_SPAN):
    """Lock point and gain of the line through the points near the lock point.

    The line through every point gives a first lock point, and the points within span of it give
    the fit. At least two must remain, at least LOCAL_MIN_SPREAD apart.
    """
    table = _point_table(points)
    gain, offset = _line(table)
    lock = (target - offset) / gain
    near = table[np.abs(table[:, 0] - lock) <= span]
    if len(near) < 2 or np.ptp(near[:, 0]) < LOCAL_MIN_SPREAD:
        raise SettleError(f"{len(near)} points within {span * 1e3:.0f} mV of the lock point {lock:.4f} V,"
                          f" need two at least {LOCAL_MIN_SPREAD * 1e3:.0f} mV apart")
    gain, offset = _line(near)
    return (target - offset) / gain, gain, [(float(v), float(f)) for v, f in near]


def _point_table(points):
    try:
        table = np.array([(float(v), float(f)) for v, f in points], dtype=float)
    except (TypeError, ValueError) as error:
        raise SettleError(f"points must be (vtune, Hz) pairs: {error}") from None
    if table.ndim != 2 or len(table) < 2:
        raise SettleError(f"need at least 2 points, got {len(table)}")
    if not np.all(np.isfinite(table)):
        raise SettleError("points not finite")
    if np.any(table[:, 1] <= 0):
        raise SettleError("frequency not positive")
    if len(np.unique(table[:, 0])) < 2:
        raise SettleError("points share one vtune")
    return table


def _line(table):
    gain, offset = np.polyfit(table[:, 0], table[:, 1], 1)
    if gain <= 0:
        raise SettleError(f"oscillator tunes the wrong way ({gain / 1e6:.0f} MHz/V)")
    return float(gain), float(offset)


def window_change(errors_ps, window=WINDOW, pairs=AGREE_PAIRS):
    """Largest change of an error from the one a window earlier, over the last pairs windows."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    span = (pairs + 1) * window
    if errors_ps.ndim != 1 or errors_ps.size < span:
        raise SettleError(f"{errors_ps.size} cycles, need {span} to compare {pairs + 1} windows")
    if not np.all(np.isfinite(errors_ps)):
        raise SettleError("phase errors not finite")
    last = errors_ps[-span:]
    return float(np.max(np.abs(last[window:] - last[:-window])))


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SettleError(f"missing environment {', '.join(missing)}")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def simulate(folder, name, text, data_name):
    """Run one deck in folder and raise unless it ran to the end and wrote its data."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    data_file = folder / data_name
    if data_file.exists():
        data_file.unlink()
    began = time.time()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    elapsed = time.time() - began
    log = result.stdout.lower()
    failed = result.returncode != 0 or "aborted" in log
    if failed or not data_file.exists():
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise SettleError(f"ngspice failed in {folder / name}.sp\n{tail}")
    print(f"loop_settle: run {name} took {elapsed:.0f} s", flush=True)
    return elapsed


def tail_code(corner=None):
    """The preset tail code at this corner."""
    corner = corner or os.environ.get("SIGNOFF_CORNER", "")
    if corner not in TAIL_CODE:
        raise SettleError(f"no preset tail code for corner '{corner}'")
    return TAIL_CODE[corner]


def head_lines(title):
    header, netlist = environment()
    return [title, f".include {header}", f".include {netlist}"]


def band_lines(band):
    lines = []
    for index in range(3):
        level = "{vdd}" if (band >> index) & 1 else "0"
        lines.append(f"vb{index} b{index} 0 {level}")
    return lines


def varactor_load(folder, band, vtune):
    """Admittance that both banks present on vtune, as frequency, conductance and susceptance."""
    if not 0 <= band < BANDS:
        raise SettleError(f"band {band} out of range")
    lines = head_lines(f"grove-quadra vtune load, band {band}") + [
        "",
        "* supplies and band code",
        "vvdd vdd 0 {vdd}",
        "vvcc vcc 0 {vcc}",
        *band_lines(band),
        "",
        "* I and Q banks with their tanks at the coils' DC level",
        "xbi vcc vcc vtune b0 b1 b2 vdd 0 qvco_bank",
        "xbq vcc vcc vtune b0 b1 b2 vdd 0 qvco_bank",
        "",
        "* vtune at the lock point",
        f"vtest vtune 0 dc {vtune:.5f} ac 1",
        "",
        f".ac dec 20 {LOAD_SPAN[0]:.3e} {LOAD_SPAN[1]:.3e}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "let yre = real(-i(vtest))",
        "let yim = imag(-i(vtest))",
        "wrdata varactor.dat yre yim",
        "quit",
        ".endc",
        ".end",
    ]
    simulate(folder, "varactor", "\n".join(lines) + "\n", "varactor.dat")
    data = measure.read_wrdata(Path(folder) / "varactor.dat", ["yre", "yim"])
    freq, real = data["yre"]
    if freq[0] > LOAD_SPAN[0] * 1.01 or freq[-1] < LOAD_SPAN[1] * 0.99:
        raise SettleError(f"vtune load sweep covers {freq[0]:.3g} to {freq[-1]:.3g} Hz only")
    return freq, real, data["yim"][1]


def fit_load(freq, real, imag):
    """Fixed capacitance and a slow RC branch with the measured admittance.

    The varactor channel reaches ground through the gate feed resistors at low frequency and
    through the coupling capacitors at high frequency, so the load falls by a quarter or more
    between the loop's crossover and the reference frequency. For each branch time constant the
    two capacitances follow from linear least squares on the relative error, and the best time
    constant is kept.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    if freq.ndim != 1 or freq.shape != admittance.shape or freq.size < 8:
        raise SettleError("vtune load needs at least 8 frequency points")
    if not np.all(np.isfinite(admittance)) or np.any(freq <= 0) or np.any(admittance == 0):
        raise SettleError("vtune load contains bad values")
    omega = 2 * np.pi * freq
    scale = np.abs(admittance)
    target = np.concatenate([(admittance / scale).real, (admittance / scale).imag])
    best = None
    for tau in np.logspace(-11, -6, 501):
        columns = np.column_stack([1j * omega, 1j * omega / (1 + 1j * omega * tau)]) / scale[:, None]
        system = np.vstack([columns.real, columns.imag])
        values = np.linalg.lstsq(system, target, rcond=None)[0]
        error = float(np.sqrt(np.mean(np.abs(columns @ values - admittance / scale) ** 2)))
        if best is None or error < best[0]:
            best = (error, values[0], values[1], tau)
    error, fixed, slow, tau = best
    if fixed <= 0 or slow <= 0:
        raise SettleError(f"vtune load fit is not passive ({fixed:.3g} F, {slow:.3g} F)")
    return {"cvar": float(fixed), "cslow": float(slow), "rslow": float(tau / slow), "error": error}


def admittance_at(freq, real, imag, frequency):
    """Capacitance and conductance at one frequency, interpolated on a log scale."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= frequency <= freq[-1]:
        raise SettleError(f"{frequency:.3g} Hz outside the sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    x = np.log(freq)
    conductance = float(np.interp(math.log(frequency), x, real))
    capacitance = float(np.interp(math.log(frequency), x, np.asarray(imag) / (2 * np.pi * freq)))
    if capacitance <= 0:
        raise SettleError(f"vtune load reads {capacitance:.3g} F")
    return capacitance, conductance


def set_param(text, name, value):
    pattern = rf"(^\.param\b[^\n]*\b{name}=)[^\s]+"
    text, count = re.subn(pattern, rf"\g<1>{value}", text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise SettleError(f"parameter {name} not found in {DECK.name}")
    return text


def preset_lines(vpre, netlist):
    """.ic lines that charge the loop filter and the varactor load to vpre.

    A kit MIM capacitor is a small resistor in front of the capacitance, so every capacitor's
    inner node is preset along with the filter's own nodes.
    """
    nodes = ["xtop.vcp", "vtune", "xtop.xlpf.zero", "xtop.xvco.load"]
    inside = False
    for raw in Path(netlist).read_text().splitlines():
        words = raw.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "lpf"
        elif inside and "cap_cmim" in (word.lower() for word in words):
            nodes.append(f"xtop.xlpf.{words[0].lower()}.1")
    if len(nodes) < 5:
        raise SettleError("no filter capacitors found in the netlist")
    settings = [f"v({node})={vpre:.5f}" for node in nodes]
    return "\n".join(".ic " + " ".join(settings[index:index + 6]) for index in range(0, len(settings), 6))


def settle_deck(values, options=""):
    header, netlist = environment()
    text = DECK.read_text()
    text = text.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    text = text.replace("$ROOT", str(ROOT))
    for name, value in values.items():
        text = set_param(text, name, value)
    text = text.replace("* filter preset\n", "* filter preset\n" + preset_lines(float(values["vpre"]), netlist) + "\n")
    if options:
        text = text.replace(".options method=trap", f".options method=trap {options}")
    return text


def run_timing(f0, cycles, quiet=60e-9, lead=120e-12, edge=40e-12, phase0=0.75):
    """Loop closing time and end of a fixed-length settling run, as the deck computes them."""
    period = DIVIDE / f0
    first = (math.floor(quiet / period + phase0) + 2 - phase0) * period - lead - edge / 2
    close = first + REF_PERIOD / 2
    return close, close + cycles * REF_PERIOD


def closed_errors(path, close):
    """Phase errors in ps of the closed cycles of a settling run, with their times and the data."""
    data = measure.read_wrdata(path, VECTORS)
    level = float(np.mean(data["v(vdd)"][1]))
    if not 0.5 < level < 2.0:
        raise measure.MeasureError(f"mean v(vdd) is {level} V, not a 1.2 V supply")

    # The sequencer closes the loop only on a ready pump
    ready = float(np.interp(close, *data["v(cp_ready)"]))
    if ready < level / 2:
        raise measure.MeasureError(f"pump not ready when the loop closed ({ready:.3f} V)")
    ref_edges = measure.crossings(*data["v(ref_pfd)"], level / 2, "rise")
    fb_edges = measure.crossings(*data["v(fb)"], level / 2, "rise")
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    closed = times > close
    return times[closed], errors[closed] * 1e12, data


def lock_figures(errors_ps, v_tune):
    last = errors_ps[-WINDOW:]
    return {
        "start_error_ps": float(errors_ps[0]),
        "phase_error_ps": measure.worst_abs(last)[0],
        "static_offset_ps": float(np.mean(last)),
        "lock_cycles": measure.settle_cycles(errors_ps, LOCK_LIMIT_PS, WINDOW),
        "vtune_final_v": float(v_tune[-1]),
    }


def settle_figures(path, close, stop, cycles):
    """Phase error figures of a fixed-length settling run, in ps, and the final vtune.

    Every reference edge after the loop closes must pair with an fb edge, except the last, whose
    fb edge may fall after the end of the run.
    """
    times, errors_ps, data = closed_errors(path, close)
    end = data["v(vtune)"][0][-1]
    if end < stop - 1e-12:
        raise measure.MeasureError(f"run ended at {end * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    if len(errors_ps) < cycles - 1:
        raise measure.MeasureError(f"{len(errors_ps)} closed ref/fb pairs, expected {cycles - 1}")
    return lock_figures(errors_ps, data["v(vtune)"][1]), times, errors_ps


def settled_figures(path, close, cycles):
    """Phase error figures of a settling run that ran until its last two windows agreed.

    The deck stops half a reference period after the last closed edge, once every error of the last
    AGREE_PAIRS windows lies within AGREE_PS of the one a window earlier. Both the count and the
    agreement are read again here.
    """
    times, errors_ps, data = closed_errors(path, close)
    if len(errors_ps) != cycles:
        raise measure.MeasureError(f"{len(errors_ps)} closed ref/fb pairs, the run reported {cycles}")
    try:
        change = window_change(errors_ps)
    except SettleError as error:
        raise measure.MeasureError(str(error)) from None
    if change > AGREE_PS:
        raise measure.MeasureError(f"the last two windows differ by up to {change:.2f} ps after {cycles} cycles")
    result = lock_figures(errors_ps, data["v(vtune)"][1])
    result.update(settle_cycles=int(cycles), window_change_ps=change)
    return result, times, errors_ps


def run_report(log):
    """Closed cycles and the settled flag that the deck printed."""
    values = {}
    for name in ("cycle", "settled"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise SettleError(f"the settling run printed no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise SettleError(f"the settling run printed {name} = {found[-1]}") from None
    if values["settled"] != 1:
        raise SettleError(f"the last two windows did not agree within {AGREE_PS} ps in {values['cycle']:.0f} cycles")
    return int(values["cycle"])


def settling_run(folder, band, points, trim, cycles=CYCLES, options=""):
    """Close the transistor PFD, pump and filter on the fitted oscillator and return the figures.

    The oscillator is the line through the points near the lock point, and the run starts at
    exactly the lock point.
    """
    if trim not in range(4):
        raise SettleError(f"pump trim {trim!r} is not 0 to 3")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vpre, gain, near = local_fit(points)
    freq, real, imag = varactor_load(folder, band, vpre)
    load = fit_load(freq, real, imag)
    capacitance, conductance = admittance_at(freq, real, imag, 10e6)
    share = load["cvar"] / (load["cvar"] + load["cslow"])
    print(f"loop_settle: band {band}, trim {trim}, lock point {vpre:.4f} V, {gain / 1e6:.0f} MHz/V from "
          + ", ".join(f"{f / 1e9:.5f} GHz at {v:.4f} V" for v, f in near), flush=True)
    print(f"loop_settle: vtune load {capacitance * 1e15:.1f} fF and {conductance * 1e6:.3f} uS at 10 MHz,"
          f" fitted as {load['cvar'] * 1e15:.1f} fF beside {load['cslow'] * 1e15:.1f} fF"
          f" through {load['rslow'] / 1e3:.1f} kOhm ({100 * load['error']:.1f} % rms); the varactors see"
          f" {share:.3f} of a fast vtune step and the rest in {load['rslow'] * load['cslow'] * 1e9:.2f} ns",
          flush=True)

    values = {
        "vpre": f"{vpre:.6f}",
        "f0": f"{TARGET_HZ:.6e}",
        "kvco": f"{gain:.6e}",
        "cvar": f"{load['cvar']:.6e}",
        "cslow": f"{load['cslow']:.6e}",
        "rslow": f"{load['rslow']:.6e}",
        "trim0": str(trim & 1),
        "trim1": str(trim >> 1),
        "follow": "1",
        "cycles": str(int(cycles)),
        "least": str(LEAST_CYCLES),
        "window": str(WINDOW),
        "agree": f"{(AGREE_PS - READ_MARGIN_PS) * 1e-12:.3e}",
    }
    simulate(folder, "loop_settle", settle_deck(values, options), "loop.dat")
    try:
        ran = run_report((folder / "loop_settle.log").read_text(errors="replace"))
        result, times, errors_ps = settled_figures(folder / "loop.dat", run_timing(TARGET_HZ, ran)[0], ran)
    except measure.MeasureError as error:
        raise SettleError(str(error)) from None

    with open(folder / "phase_errors.csv", "w") as handle:
        handle.write("cycle,time_ns,error_ps\n")
        for cycle, (when, error) in enumerate(zip(times, errors_ps)):
            handle.write(f"{cycle},{when * 1e9:.6f},{error:.4f}\n")
    result.update({
        "trim": trim,
        "vtune_lock_v": vpre,
        "kvco_mhz_v": gain / 1e6,
        "vtune_load_ff": capacitance * 1e15,
        "vtune_load_us": conductance * 1e6,
        "vtune_load_fit_pct": 100 * load["error"],
        "varactor_share": share,
    })
    return result


def calibrate(folder, band, levels=CALIBRATION_LEVELS):
    """Tank frequency of the transistor oscillator at two held vtune levels.

    The first level is held 34 ns after the tail turns on, past nearly three thermal time
    constants of the HBTs, and the second for 16 ns, past the varactor gate feeds' settling.
    """
    low, high = levels
    switch = RELEASE + FIRST_HOLD
    stop = switch + SECOND_HOLD
    ramp = f"pwl(0 0 {RAMP:.3e} {{vdd}})"
    lines = head_lines(f"grove-quadra oscillator calibration, band {band}") + [
        f".include {ROOT / 'blocks' / 'qvco_osc.spice'}",
        f".include {ROOT / 'blocks' / 'qpll_top.spice'}",
        "",
        "* supplies ramped from zero",
        f"vvcc vcc 0 pwl(0 0 {RAMP:.3e} {{vcc}})",
        f"vvdd vdd 0 {ramp}",
        "",
        "* band code and gate enable, 1 kOhm drive",
    ]
    levels_on = {"gate_en": 1}
    for index in range(3):
        levels_on[f"band{index}"] = (band >> index) & 1
        levels_on[f"tail_code{index}"] = (tail_code() >> index) & 1
    for net, level in levels_on.items():
        lines.append(f"v{net} {net}_drive 0 {ramp if level else '0'}")
        lines.append(f"r{net} {net}_drive {net} 1k")
    lines += [
        f"vtail_en tail_en_drive 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 0.1e-9:.4e} {{vdd}})",
        "rtail_en tail_en_drive tail_en 1k",
        "",
        "* bias with the pump's input unit",
        "xbias iref vbt vdd vcc 0 bias",
        "xiref iref iref vdd vdd sg13_lv_pmos w=12u l=1u ng=2",
        "",
        "* oscillator and its 10 GHz loads, second divider as the first one's load",
        "xclk vtune band0 band1 band2 tail_en tail_code0 tail_code1 tail_code2 amp_low amp_high",
        "+ gate_en d1i_p d1i_n",
        "+ out_i out_ib out_q out_qb i_leads vbt vdd vcc 0 qpll_clocks",
        "xdiv2 d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbt vcc 0 cml_div2_5g",
        "camp_low amp_low 0 5f",
        "camp_high amp_high 0 5f",
        "cload_i out_i 0 40f",
        "cload_ib out_ib 0 40f",
        "cload_q out_q 0 40f",
        "cload_qb out_qb 0 40f",
        "",
        "* vtune held at two levels through the filter's third-pole resistance",
        f"vforce vtune_force 0 pwl(0 {low} {switch:.4e} {low} {switch + 0.1e-9:.4e} {high})",
        "rforce vtune_force vtune 10",
        "",
        "* let the step reach its limit, as in the loop decks",
        ".options method=trap klu trtol=25 abstol=1e-10 vntol=1e-5",
        f".tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e} uic",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "save v(xclk.xosc.ti_p) v(xclk.xosc.ti_n)",
        "run",
        "let tank = v(xclk.xosc.ti_p) - v(xclk.xosc.ti_n)",
        "wrdata calibrate.dat tank",
        "quit",
        ".endc",
        ".end",
    ]
    run_folder = Path(folder) / f"calibrate_b{band}"
    simulate(run_folder, "calibrate", "\n".join(lines) + "\n", "calibrate.dat")
    data = measure.read_wrdata(run_folder / "calibrate.dat", ["tank"])
    t, v = data["tank"]
    if t[-1] < stop * 0.999:
        raise SettleError(f"calibration stopped at {t[-1] * 1e9:.2f} ns")
    f_low = measure.frequency(t, v, 0.0, switch - READ_WINDOW, switch, min_cycles=9)
    f_high = measure.frequency(t, v, 0.0, stop - READ_WINDOW, stop, min_cycles=9)
    print(f"loop_settle: band {band}, {f_low / 1e9:.4f} GHz at {low} V,"
          f" {f_high / 1e9:.4f} GHz at {high} V", flush=True)
    return [(low, f_low), (high, f_high)]


def find_preset(folder, band):
    """Calibrate from band and step toward the band that reaches the target inside the window."""
    tried = {}
    while True:
        points = calibrate(folder, band)
        tried[band] = points
        f_target, gain = fit_points(points, 0.0)
        vpre = (TARGET_HZ - f_target) / gain
        step = -1 if vpre < VTUNE_LOW else 1 if vpre > VTUNE_HIGH else 0
        if step == 0:
            return band, vpre, points
        if band + step in tried or not 0 <= band + step < BANDS:
            raise SettleError(f"no band reaches {TARGET_HZ / 1e9:.3f} GHz inside {VTUNE_LOW} to"
                              f" {VTUNE_HIGH} V (band {band} needs {vpre:.3f} V)")
        band += step


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling run with the oscillator and dividers behavioural")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--trim", type=int, required=True, help="pump trim code, 0 to 3")
    parser.add_argument("--point", nargs=2, type=float, action="append", metavar=("VTUNE", "HZ"),
                        help="oscillator point near the lock point, at least two")
    parser.add_argument("--calibrate", action="store_true",
                        help="measure the points on the transistor oscillator and pick the band")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args(argv)

    began = time.time()
    try:
        if args.calibrate:
            band, _, points = find_preset(args.folder, args.band)
        else:
            if not args.point:
                parser.error("give --point twice, or --calibrate")
            band, points = args.band, args.point
        result = settling_run(args.folder, band, points, args.trim, args.cycles)
    except (SettleError, measure.MeasureError) as error:
        print(f"loop_settle: error: {error}", file=sys.stderr)
        return 1

    print(f"band = {band}")
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"settle_minutes = {(time.time() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
