#!/usr/bin/env python3
"""Transistor loop run at one corner."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import loop_post  # noqa: E402
import loop_settle  # noqa: E402
import loop_step  # noqa: E402
import trim_rule  # noqa: E402

REF_PERIOD = 3.2e-9
DIVIDE = 32
TARGET_HZ = DIVIDE / REF_PERIOD
STEP = 2e-12
BANDS = 8

# First band to calibrate at each corner, where 10 GHz falls between 0.35 and 0.75 V
FIRST_BAND = {"tt": 4, "ss_hot": 5, "ff_cold": 3}
VTUNE_LOW, VTUNE_HIGH = 0.35, 0.75

# Calibration holds vtune at the sequencer's mid preset, then at the window end toward the target,
# and reads the tank at the end of each hold. The levels are the preset string's design values; the
# preset bench holds them within 0.59, 0.91 and 1.86 mV at tt, ss_hot and ff_cold.
# The end hold lasts 48 ns, because the varactor gates follow a 0.2 V step through their feeds with
# a time constant of about 10.8 ns, and the sequencer counts from 25.6 to 153.6 ns after its preset.
# At tt the end reading 14 to 18 ns after the step was 10 MHz (1.3 counts) above its 48 ns value,
# which is within 0.7 MHz of settled.
PRESET_LEVELS = {trim_rule.PRESET_MID: 0.55, trim_rule.PRESET_LOW: 0.35, trim_rule.PRESET_HIGH: 0.75}
CALIBRATION_HOLD = 18e-9
END_HOLD = 48e-9
CALIBRATION_WINDOW = 4e-9

# Thermal presets in K for the first calibration run, read at the end of settled runs
THERMAL_PRESET = {
    "tt": {"t_core": 6.68, "t_tail": 2.77},
    "ss_hot": {"t_core": 8.72, "t_tail": 1.78},
    "ff_cold": {"t_core": 6.25, "t_tail": 3.51},
}

# Tail turn-on and loop close
# Both runs start from a supply ramp with the HBTs held at their temperature by heaters and turn the
# tail on 60 ns after the ramp, 45 ns at tt. The calibration checks that vbt has stood within 1 mV of
# its tail-on value for the last 10 ns (from 30, 48 and 43 ns at tt, ss_hot and ff_cold), because a
# tail turned on while vbt still creeps drifts the oscillator past the 10 MHz check. The loop closes
# after the pump's ready flag, and the main run prints when that came. Every step before the tail
# turns on is a 2 ps step of the whole deck, so the earlier tt tail-on saves 15 ns in both runs.
# The loop bench gets a core of its own at every corner in a loaded sign-off run, as it is the
# sign-off's longest run at every corner: at ff_cold, sharing a core with the other benches' runs, its
# ten transistor cycles did not end within the bench's time-out
LOOP_RUN_PRIORITY = 5

TAIL_ON = 60e-9
TAIL_ON_AT = {"tt": 45e-9}
BIAS_WINDOW = 10e-9
BIAS_SETTLED = 1e-3

# Every transistor run reads the held oscillator 28 ns after the tail turns on, once its drift has
# settled, and moves the preset onto the target. It reads again 16 ns later, corrects with the local
# gain over that first move and closes 1 ns after that, and the deck reads the oscillator once more
# over the 32 cycles before the close. The 16 ns let the varactor gates settle behind their feeds
# (about 10 ns at tt) before the second reading.
REFINE_AFTER = 28e-9
SECOND_AFTER = 16e-9
REFINE_SETTLE = 1e-9
START_LIMIT = 1e6

# Stop after 45 closed cycles, so that the last 8 come after the peak of the undershoot lobe. The
# tt run from a 110 ps step crossed zero at cycle 19 and was still rising 0.05 ps a cycle at 12.3 ps
# at cycle 30, so a 30-cycle run read its figure on the lobe's rising flank.
CYCLES = 45
START_ERROR = 110e-12

# Where the whole transistor run takes over 30 minutes, two runs stand in for it: ten transistor
# cycles started in lock with a small step, whose vtune is trimmed on the running oscillator, and a
# settling run with the oscillator and dividers behavioural, fitted on the trim's points around the
# lock point.
TWO_RUN_CORNERS = ("ss_hot", "ff_cold")
SETTLE_CYCLES = loop_settle.CYCLES
SHORT_CYCLES = 10
SHORT_STEP = 25e-12
TRIM_TOLERANCE_HZ = 1e6


class RunError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"missing environment {', '.join(missing)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def set_params(deck, values):
    """Replace parameter values on the deck's .param lines; every name must be there exactly once."""
    for name, value in values.items():
        pattern = rf"(?im)^(\.param\b[^\n]*?\b{re.escape(name)}=)(\S+)"
        deck, count = re.subn(pattern, lambda match: match[1] + format_value(value), deck)
        if count != 1:
            raise RunError(f"parameter {name} found {count} times in the deck")
    return deck


def format_value(value):
    if isinstance(value, str):
        return value
    return f"{value:.6g}"


def resolve_includes(deck, header, netlist):
    """Point the deck's includes at the corner's header and netlist, the run's own files and the blocks."""
    def replace(match):
        target = match[1]
        if target == "header.spice":
            return f".include {header}"
        if target == "netlist.spice":
            return f".include {netlist}"
        path = ROOT / target
        if not path.is_file():
            raise RunError(f"include {target} not found")
        return f".include {path}"
    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", replace, deck)


def simulate(folder, template, name, values):
    deck = (ROOT / "benches" / template).read_text()
    deck = set_params(deck, values)
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    deck = resolve_includes(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    (run_folder / "run.sp").write_text(deck)
    print(f"run {name}: " + " ".join(f"{key}={format_value(value)}" for key, value in values.items()), flush=True)

    began = time.time()
    with open(run_folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    seconds = time.time() - began
    text = (run_folder / "run.log").read_text(errors="replace")
    failed = status != 0 or re.search(r"simulation\(s\) aborted|Transient solution failed|loop_\w+: error", text)
    if failed:
        tail = "\n".join(text.splitlines()[-15:])
        raise RunError(f"ngspice failed in run {name}\n{tail}")
    print(f"run {name}: {seconds / 60:.1f} minutes", flush=True)
    return run_folder, text, seconds


def tank_frequency(t, v, start, stop):
    """Mean frequency of the rising zero crossings between start and stop."""
    try:
        return measure.frequency(t, v, 0.0, start, stop, min_cycles=9)
    except measure.MeasureError as error:
        raise RunError(f"too few tank cycles: {error}") from None


def preset_voltage(f_low, f_high, low, high, target=TARGET_HZ):
    """Control voltage for the target on the line through two settled points, and the gain there."""
    gain = (f_high - f_low) / (high - low)
    if not gain > 0:
        raise RunError(f"the band tunes the wrong way or not at all ({gain / 1e6:.0f} MHz/V)")
    return low + (target - f_low) / gain, gain


def band_bits(band):
    if not 0 <= band < BANDS:
        raise RunError(f"band {band} outside 0 to {BANDS - 1}")
    return {f"band{index}": (band >> index) & 1 for index in range(3)}


def sequencer_bits(band, corner=None):
    """Band and tail code bits as the sequencer holds them in lock at this corner."""
    try:
        code = loop_settle.tail_code(corner)
    except loop_settle.SettleError as error:
        raise RunError(str(error)) from None
    return band_bits(band) | {f"tail_code{index}": (code >> index) & 1 for index in range(3)}


def printed_value(text, name):
    """Last value that ngspice printed under name."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise RunError(f"the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise RunError(f"the run printed {name} = {found[-1]}") from None


def trim_points(text):
    """Settled oscillator points that the run in lock printed while trimming vtune, in (V, Hz)."""
    points = []
    for line in re.findall(r"(?m)^trim_point\s+(.*)$", text):
        words = line.split()
        try:
            vtune, offset_khz = float(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise RunError(f"garbled trim point '{line.strip()}'") from None
        if not (np.isfinite(vtune) and np.isfinite(offset_khz)):
            raise RunError(f"trim point not finite: '{line.strip()}'")
        points.append((vtune, loop_settle.TARGET_HZ + offset_khz * 1e3))
    if len(points) < 2:
        raise RunError(f"the run in lock printed {len(points)} trim points, need 2")
    offset = points[-1][1] - loop_settle.TARGET_HZ
    if abs(offset) > TRIM_TOLERANCE_HZ:
        raise RunError(f"vtune trimmed to {offset / 1e6:+.3f} MHz off 10 GHz, beyond {TRIM_TOLERANCE_HZ / 1e6:.0f} MHz")
    return points


def tank_amplitude(t, v, start, stop):
    """Peak amplitude a side of a differential tank voltage over a window."""
    span = (t >= start) & (t <= stop)
    if np.count_nonzero(span) < 20:
        raise RunError(f"too few samples for the amplitude between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float((np.max(v[span]) - np.min(v[span])) / 4)


def thermal_presets(path, last=2e-9):
    """Mean temperature rise of the core and tail HBTs over the last part of a calibration run."""
    names = ["v(xclk.xosc.xcore.xpi.xqp.t)", "v(xclk.xosc.xcore.xpq.xqp.t)", "v(xclk.xosc.xtail.xq0a.t)"]
    data = measure.read_wrdata(path, names)
    means = []
    for name in names:
        t, v = data[name]
        window = t >= t[-1] - last
        if np.count_nonzero(window) < 2:
            raise RunError(f"{path}: too few samples at the end of {name}")
        means.append(float(np.mean(v[window])))
    core = (means[0] + means[1]) / 2
    if not (0 < core < 100 and 0 < means[2] < 100):
        raise RunError(f"{path}: thermal rise {core:.2f} K core, {means[2]:.2f} K tail is not plausible")
    return {"t_core": round(core, 3), "t_tail": round(means[2], 3)}


def bias_drift(t, v, tail_on, window=BIAS_WINDOW):
    """Change of vbt over the window before the tail turns on, and when it last stood 1 mV off."""
    if t[0] > tail_on - window or t[-1] < tail_on:
        raise RunError("vbt does not cover the window before the tail turns on")
    final = float(np.interp(tail_on, t, v))
    drift = final - float(np.interp(tail_on - window, t, v))
    before = t <= tail_on
    outside = np.nonzero(np.abs(v[before] - final) > BIAS_SETTLED)[0]
    settled = float(t[before][outside[-1]]) if outside.size else 0.0
    return drift, settled


def end_turn_frequency():
    """Mid frequency below which the reach check presets the high window end.

    The deck picks the end on its own reading of the mid hold, and the bench checks that pick against
    the count of its own reading.
    """
    return trim_rule.reach_turn_frequency()


def pump_trim(f_mid, f_end, level_end):
    """Trim by the sequencer's rule from the mid and end readings, with the counts that chose it.

    Only the end toward the target is read, so its frequency stands for both ends.
    """
    try:
        trim, count_mid, count_end, preset = trim_rule.trim_from_frequencies(f_mid, f_end, f_end)
    except trim_rule.TrimError as error:
        raise RunError(f"no trim: {error}") from None
    if abs(level_end - PRESET_LEVELS[preset]) > 0.02:
        raise RunError(f"the calibration read the end at {level_end:.3f} V, the reach check presets"
                       f" {PRESET_LEVELS[preset]} V for a mid count of {count_mid}")
    return {"trim": trim, "count_mid": count_mid, "count_end": count_end, "preset": preset}


def trim_bits(trim):
    if not 0 <= trim <= 3:
        raise RunError(f"trim {trim} outside 0 to 3")
    return {"trim0": trim & 1, "trim1": (trim >> 1) & 1}


def favour_loop_run(step=LOOP_RUN_PRIORITY):
    """Raise this run's scheduling priority, which its ngspice runs inherit.

    The loop bench is the sign-off's longest pole at every corner, and the other benches' runs share
    the cores with it. A user without the right to raise a priority keeps the default.
    """
    try:
        os.setpriority(os.PRIO_PROCESS, 0, os.getpriority(os.PRIO_PROCESS, 0) - step)
    except OSError as error:
        print(f"loop_run: priority kept at the default ({error.strerror})", flush=True)
        return False
    print(f"loop_run: priority raised by {step}", flush=True)
    return True


def tail_on_time(corner=None):
    corner = corner or os.environ.get("SIGNOFF_CORNER", "")
    return TAIL_ON_AT.get(corner, TAIL_ON)


def calibrate(folder, band, thermal):
    tail_on = tail_on_time()
    mid = PRESET_LEVELS[trim_rule.PRESET_MID]
    values = dict(sequencer_bits(band), level_mid=mid, level_low=PRESET_LEVELS[trim_rule.PRESET_LOW],
                  level_high=PRESET_LEVELS[trim_rule.PRESET_HIGH], f_turn=f"{end_turn_frequency():.10e}",
                  hold=CALIBRATION_HOLD, end_hold=END_HOLD, tail_on=tail_on, **thermal)
    run_folder, _, seconds = simulate(folder, "loop_calibrate.sp", f"calibrate_b{band}", values)
    data = measure.read_wrdata(run_folder / "calibrate.dat", ["tank", "v(vtune)", "i(vhold)", "v(amp_low)"])
    t, v = data["tank"]
    ends = (tail_on + CALIBRATION_HOLD, tail_on + CALIBRATION_HOLD + END_HOLD)

    # Check that vbt stood still before the tail turned on
    bias_t, bias_v = measure.read_wrdata(run_folder / "bias.dat", ["v(vbt)"])["v(vbt)"]
    drift, settled = bias_drift(bias_t, bias_v, tail_on)
    print(f"band {band}: vbt {float(np.interp(tail_on, bias_t, bias_v)):.4f} V at tail on, within 1 mV from"
          f" {settled * 1e9:.1f} ns, {drift * 1e3:+.2f} mV over the last {BIAS_WINDOW * 1e9:.0f} ns", flush=True)
    if settled > tail_on - BIAS_WINDOW:
        raise RunError(f"band {band}: vbt still moving when the tail turns on (1 mV off at {settled * 1e9:.1f} ns)")

    # Check that the preset tail code is one at which the amplitude calibration stops
    amplitude = tank_amplitude(t, v, ends[0] - CALIBRATION_WINDOW, ends[0])
    flag_t, flag_v = data["v(amp_low)"]
    flag = float(np.interp(ends[0], flag_t, flag_v))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"band {band}: tail code {loop_settle.tail_code()}, {amplitude:.3f} V a side, amp_low at {flag:.2f} V",
          flush=True)
    if flag < vdd / 2:
        raise RunError(f"band {band}: amp_low is low at tail code {loop_settle.tail_code()} ({amplitude:.3f} V a side),"
                       " so the calibration would not stop there")
    f_mid = tank_frequency(t, v, ends[0] - CALIBRATION_WINDOW, ends[0])
    f_end = tank_frequency(t, v, ends[1] - CALIBRATION_WINDOW, ends[1])
    tune_t, tune_v = data["v(vtune)"]
    level_end = float(np.mean(tune_v[(tune_t >= ends[1] - CALIBRATION_WINDOW) & (tune_t <= ends[1])]))

    # Check that the first hold has settled: the window before the last must agree within 10 MHz
    f_early = tank_frequency(t, v, ends[0] - 2 * CALIBRATION_WINDOW, ends[0] - CALIBRATION_WINDOW)
    print(f"band {band}: {f_early / 1e9:.4f} then {f_mid / 1e9:.4f} GHz at {mid} V, "
          f"{f_end / 1e9:.4f} GHz at {level_end:.3f} V", flush=True)
    if abs(f_mid - f_early) > 10e6:
        raise RunError(f"band {band}: frequency still drifting at {mid} V ({(f_mid - f_early) / 1e6:.1f} MHz)")
    trim = pump_trim(f_mid, f_end, level_end)
    print(f"band {band}: counts {trim['count_mid']} at mid and {trim['count_end']} at the"
          f" {'high' if trim['preset'] == trim_rule.PRESET_HIGH else 'low'} end, trim {trim['trim']}", flush=True)
    settled_thermal = thermal_presets(run_folder / "thermal.dat")
    print(f"band {band}: HBTs at {settled_thermal['t_core']:.2f} K core, {settled_thermal['t_tail']:.2f} K tail"
          f" at the end, preset {thermal['t_core']:.2f} and {thermal['t_tail']:.2f} K", flush=True)
    points = [(mid, f_mid), (PRESET_LEVELS[trim["preset"]], f_end)]
    return points, trim, settled_thermal, seconds


def thermal_preset(corner=None):
    corner = corner or os.environ.get("SIGNOFF_CORNER", "")
    return THERMAL_PRESET.get(corner, THERMAL_PRESET["tt"])


def find_preset(folder, band):
    """Pick the band, the control voltage that puts the settled oscillator on the target, and the trim.

    Returns band, vtune, gain, thermal presets, the two calibration points and the pump trim code.
    """
    tried = set()
    thermal = dict(thermal_preset())
    seconds = 0.0
    while True:
        tried.add(band)
        points, trim, thermal, spent = calibrate(folder, band, thermal)
        seconds += spent
        (low, f_low), (high, f_high) = sorted(points)
        vpre, gain = preset_voltage(f_low, f_high, low, high)
        step = -1 if vpre < VTUNE_LOW else 1 if vpre > VTUNE_HIGH else 0
        if step == 0:
            print(f"trim_count_mid = {trim['count_mid']}", flush=True)
            print(f"trim_count_end = {trim['count_end']}", flush=True)
            print(f"trim_end_preset_v = {PRESET_LEVELS[trim['preset']]}", flush=True)
            return band, vpre, gain, thermal, sorted(points), trim["trim"]
        if band + step in tried or not 0 <= band + step < BANDS:
            raise RunError(f"no band reaches the target inside {VTUNE_LOW} to {VTUNE_HIGH} V "
                           f"(band {band} needs {vpre:.3f} V)")
        band += step


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("QPLL_LOOP_CYCLES", CYCLES)))
    parser.add_argument("--start-error", type=float, default=START_ERROR, help="start error in s")
    parser.add_argument("--band", type=int, help="band to start the calibration from")
    parser.add_argument("--vtune", type=float, help="skip the calibration and preset this vtune (needs --band)")
    parser.add_argument("--t-core", type=float, help="core HBT temperature rise in K when the calibration is skipped")
    parser.add_argument("--t-tail", type=float, help="tail HBT temperature rise in K when the calibration is skipped")
    parser.add_argument("--kvco", type=float, help="oscillator gain in Hz/V when the calibration is skipped")
    parser.add_argument("--trim", type=int, choices=range(4), help="pump trim code when the calibration is skipped")
    parser.add_argument("--short", action="store_true",
                        help="a transistor run started in lock: print only the count, sign and start error")
    args = parser.parse_args(argv)
    if args.vtune is not None and (args.band is None or args.trim is None):
        parser.error("--vtune needs --band and --trim")
    two_run = os.environ.get("SIGNOFF_CORNER") in TWO_RUN_CORNERS
    if two_run:
        args.cycles, args.short = SHORT_CYCLES, True
    favour_loop_run()

    began = time.time()
    try:
        folder = environment()
        band = FIRST_BAND.get(os.environ.get("SIGNOFF_CORNER"), 4) if args.band is None else args.band
        if args.vtune is None:
            band, vpre, gain, thermal, points, trim = find_preset(folder, band)
            print(f"preset: band {band}, vtune {vpre:.4f} V, gain {gain / 1e6:.0f} MHz/V", flush=True)
        else:
            thermal = dict(thermal_preset())
            thermal.update({key: value for key, value in (("t_core", args.t_core), ("t_tail", args.t_tail))
                            if value is not None})
            vpre, gain = args.vtune, float("nan")
            points = None
            trim = args.trim

        # Measure the blocks for the model's step run beside the transistor run, on a core of its own
        background = concurrent.futures.ThreadPoolExecutor(max_workers=1)
        blocks = background.submit(loop_step.measure_blocks, folder / "blocks")

        tail_on = tail_on_time()
        refine = not two_run
        kvco = gain if gain == gain else args.kvco
        if not (kvco and kvco > 0):
            raise RunError("the preset correction needs the oscillator gain (--kvco)")
        settled = None
        if two_run:
            # Trim vtune on the running oscillator and step, then settle on the behavioural oscillator
            # fitted on the trim's points
            values = dict(sequencer_bits(band), **trim_bits(trim), vpre=round(vpre, 5),
                          tail_on=tail_on, kvco=kvco, start_error=SHORT_STEP, cycles=args.cycles, **thermal)
            run_folder, text, seconds = simulate(folder, "loop_short.sp", "loop", values)
            local = trim_points(text)
            quiet = printed_value(text, "quiet")
            print("loop_run: trim points " + ", ".join(f"{f / 1e9:.5f} GHz at {v:.5f} V" for v, f in local), flush=True)
            settled = loop_settle.settling_run(folder / "settle", band, local, trim, SETTLE_CYCLES)
            print(f"loop_run: settling run, worst {settled['phase_error_ps']:.2f} ps over the last"
                  f" {loop_post.WINDOW} of {settled['settle_cycles']} cycles, vtune {settled['vtune_final_v']:.4f} V",
                  flush=True)
        else:
            trefine = tail_on + REFINE_AFTER
            tsecond = trefine + SECOND_AFTER
            quiet = tsecond + REFINE_SETTLE
            values = dict(sequencer_bits(band), **trim_bits(trim), vpre=round(vpre, 5), tail_on=tail_on,
                          quiet=quiet, refine=int(refine), trefine=trefine, tsecond=tsecond,
                          kvco=kvco if refine else 1e9, start_error=args.start_error, cycles=args.cycles, **thermal)
            run_folder, text, seconds = simulate(folder, "loop_main.sp", "loop", values)
        steps = re.findall(r"(?m)^\s*Transient timepoints\s*=\s*(\d+)", text)
    except (RunError, measure.MeasureError, loop_settle.SettleError) as error:
        print(f"loop_run: error: {error}", file=sys.stderr)
        return 1

    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vtune_preset_v = {vpre:.4f}")
    ready = re.findall(r"(?m)^t_ready\s*=\s*(\S+)", text)
    drift = re.findall(r"(?m)^vbt_drift\s*=\s*(\S+)", text)
    if not ready or not drift or float(ready[-1]) <= 0:
        print("loop_run: error: the run printed no pump ready time or vbt drift", file=sys.stderr)
        return 1
    print(f"pump_ready_ns = {float(ready[-1]) * 1e9:.2f}")
    print(f"vbt_drift_mv = {float(drift[-1]) * 1e3:.3f}")
    readings = {}
    names = ("f_held", "f_second", "f_drift", "kvco_local", "f_aim", "vpre_refined", "f_start", "enable_delay")
    for name in names if refine else ():
        found = re.findall(rf"(?m)^(?:\w+\.)?{name}\s*=\s*(\S+)", text)
        if not found:
            print(f"loop_run: error: the run printed no {name}", file=sys.stderr)
            return 1
        readings[name] = float(found[-1])
    if refine:
        print(f"held_frequency_ghz = {readings['f_held'] / 1e9:.5f}")
        print(f"second_frequency_ghz = {readings['f_second'] / 1e9:.5f}")
        print(f"drift_mhz_ns = {readings['f_drift'] / 1e15:.4f}")
        print(f"aimed_frequency_ghz = {readings['f_aim'] / 1e9:.5f}")
        print(f"kvco_local_mhz_v = {readings['kvco_local'] / 1e6:.1f}")
        print(f"vtune_refined_v = {readings['vpre_refined']:.5f}")
        start_offset = readings["f_start"] - TARGET_HZ
        print(f"start_frequency_ghz = {readings['f_start'] / 1e9:.5f}")
        print(f"start_offset_mhz = {start_offset / 1e6:+.3f}")
        close = readings["enable_delay"]
        print(f"close_ns = {close * 1e9:.3f}")
    if gain == gain:
        print(f"kvco_mhz_v = {gain / 1e6:.1f}")
    print(f"run_minutes = {(time.time() - began) / 60:.2f}")
    if steps:
        print(f"ms_per_step = {1e3 * seconds / int(steps[-1]):.2f}")
        iterations = re.findall(r"(?m)^\s*Transient iterations\s*=\s*(\d+)", text)
        if iterations:
            print(f"iterations_per_step = {int(iterations[-1]) / int(steps[-1]):.2f}")
    else:
        print("loop_run: the run printed no timepoint count, so no ms_per_step", flush=True)
    sys.stdout.flush()
    if settled is not None:
        trimmed_v, trimmed_hz = local[-1]
        print(f"vtune_trimmed_v = {trimmed_v:.5f}")
        print(f"start_frequency_ghz = {trimmed_hz / 1e9:.5f}")
        print(f"start_offset_mhz = {(trimmed_hz - TARGET_HZ) / 1e6:.3f}")
        print(f"step_ps = {SHORT_STEP * 1e12:.1f}")
        print("loop_run: phase_error_ps, static_offset_ps, start_error_ps and lock_cycles come from the settling"
              " run, the rest from the transistor run", flush=True)
        print(f"start_error_ps = {abs(settled['start_error_ps']):.4f}")
        for name in ("phase_error_ps", "static_offset_ps", "lock_cycles", "settle_cycles"):
            value = settled[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
        for name in ("window_change_ps", "vtune_lock_v", "kvco_mhz_v", "varactor_share", "vtune_final_v"):
            print(f"settle_{name} = {settled[name]:.4f}")
    sys.stdout.flush()
    post = [str(run_folder), "--cycles", str(args.cycles), "--stop", f"{quiet + (args.cycles + 2.5) * REF_PERIOD:.6e}"]
    status = loop_post.main(post + (["--short"] if args.short else []))
    if status != 0:
        return status

    # Run the model on the same step, closed at the deck's enable time, from the frequency measured at
    # the close with the local gain at the lock point
    try:
        base = blocks.result()
        if refine:
            vtune, frequency, gain_local = readings["vpre_refined"], readings["f_start"], readings["kvco_local"]
        elif settled is not None:
            # The run in lock starts from its last trim point, with the gain around the lock point
            vtune, frequency = local[-1]
            gain_local = settled["kvco_mhz_v"] * 1e6
            close = printed_value(text, "enable_delay")
        else:
            raise RunError("the model's step run needs the preset correction or the trim points")
        print(f"loop_run: model step run on band {band}, trim {trim}, {frequency / 1e9:.5f} GHz at {vtune:.5f} V,"
              f" {gain_local / 1e6:.0f} MHz/V, closed at {close * 1e9:.3f} ns", flush=True)
        percent = loop_step.compare(folder / "step", base, run_folder / "phase_errors.csv", band, trim, vtune,
                                    frequency, gain_local, tail_on, close, args.cycles)

        # Print the linear loop's residue beyond the run's end at this lock point, trim and start
        if refine:
            loop = loop_step.linear_loop(base, trim, vtune, gain_local)
            step = abs(args.start_error)
            for signed, last, later, _ in loop_step.residue_beyond(loop, step, start_offset, args.cycles):
                print(f"loop_run: linear loop, {signed * 1e12:+.0f} ps from {start_offset / 1e6:+.2f} MHz:"
                      f" {last * 1e12:.2f} ps over the last {loop_post.WINDOW} of {args.cycles} cycles,"
                      f" {later * 1e12:.2f} ps at worst after them", flush=True)
                tag = "plus" if signed > 0 else "minus"
                print(f"linear_window_{tag}_ps = {last * 1e12:.2f}")
                print(f"linear_beyond_{tag}_ps = {later * 1e12:.2f}")
    except (RunError, loop_step.StepError, loop_step.step_compare.CompareError, loop_step.fit.FitError,
            loop_step.model_run.RunError, loop_step.params_svh.ParamsError, measure.MeasureError) as error:
        print(f"loop_run: error: {error}", file=sys.stderr)
        return 1
    print(f"step_error_pct = {percent:.2f}")
    if refine and abs(start_offset) > START_LIMIT:
        print(f"loop_run: error: the loop starts {start_offset / 1e6:+.3f} MHz off 10 GHz, beyond"
              f" {START_LIMIT / 1e6:.0f} MHz", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
