#!/usr/bin/env python3
"""QVCO bench at one corner"""

import argparse
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import qvco_post  # noqa: E402
from qvco_post import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "qvco.sp"

# Probe places: the oscillator's instance, the cells whose HBTs and sg13_lv devices are checked, and
# the tail's collector net. The device lists are read from the netlist, so they follow the blocks.
OSCILLATOR = "xclk.xosc"
HBT_CELLS = ("qvco", "qvco_tail")
LV_CELLS = ("qvco_bank",)
TAIL_NET = "tail"
KICK_PREFIX = "xqk"
TANK_NODES = ("ti_p", "ti_n", "tq_p", "tq_n")
DETECTOR_CELL = "amp_det"

# Run plan
BANDS = tuple(range(8))
CODES = tuple(range(8))
MID = 0.55
ENDS = (0.3, 0.8)
ORDER_BAND = 4
CODE_GUESS = 3
AMP_LOW = 0.45
JOBS = 3

# Bands 0, 4 and 7 bound the tank's parallel resistance, so only they are calibrated. The other
# bands run at the code of the nearest of them, the higher one on a tie.
CALIBRATION_BANDS = (0, 4, 7)

# Run length and read window in ns by kind of run. A tuning run reads frequency and amplitude, a
# level run (the code search at mid-window) the detector's flags as well, an amplitude run (stress
# one code up) the amplitude only, and an order run the lag only. An unsettled run is repeated
# once at twice the length from its end temperatures, and fails the bench when it still has not
# settled. A level run puts both windows past 6 ns, because a flag near its threshold trips 4.8 to
# 6.3 ns after the start, and an order run past the 4 to 5 ns that a Q-leading start takes to turn
# to I leading. Shorter, either run was repeated at twice its length.
RUN_NS = {"tuning": 8.0, "level": 10.0, "amplitude": 6.0, "order": 8.0}
WINDOW_NS = 2.0
EXTEND = 2.0

# Order injection, 2.7 mA peak at the frequency of band 4 at its calibrated code
INJECTION = 2.7e-3

# HBT temperature rise in K to start from before any run has measured one
THERMAL_START = {"core": 7.0, "tail": 2.0}

FAILURE = re.compile(r"simulation\(s\) aborted|Transient solution failed|doAnalyses: .*(?:error|failed)|"
                     r"^Error|Timestep too small", re.MULTILINE | re.IGNORECASE)


class RunError(Exception):
    pass


def log(message):
    print(f"qvco_run: {message}", flush=True)


# Netlist reading

def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(texts):
    """Subcircuits by name: their ports and their x instances as (name, nodes, cell)."""
    cells = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                cells[current] = {"ports": ports, "instances": []}
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                if plain:
                    cells[current]["instances"].append((words[0], plain[:-1], plain[-1]))
    return cells


def devices(cells, top_instances):
    """HBTs under the core and tail cells and sg13_lv devices under the tank cells, with their nets.

    Kit standard cells (sg13g2_*) inside those cells are logic, not tank devices, and are skipped.
    """
    found = {"hbt": [], "lv": [], "cells": set()}

    def walk(instances, prefix, nets, group):
        for name, nodes, child in instances:
            path = prefix + name
            mapped = [nets.get(node, node if node == "0" else prefix + node) for node in nodes]
            if child in cells:
                found["cells"].add(child)
                ports = cells[child]["ports"]
                if len(ports) != len(mapped):
                    raise RunError(f"{path}: {len(mapped)} nets on {child}, which has {len(ports)} ports")
                if child.startswith("sg13g2_"):
                    continue
                inner = "hbt" if child in HBT_CELLS else "lv" if child in LV_CELLS else group
                walk(cells[child]["instances"], path + ".", dict(zip(ports, mapped)), inner)
            elif child == "npn13g2" and group == "hbt":
                found["hbt"].append({"path": path, "c": mapped[0], "b": mapped[1], "e": mapped[2],
                                     "kick": name.startswith(KICK_PREFIX)})
            elif child.startswith("sg13_lv_") and group == "lv":
                found["lv"].append({"path": path, "nets": mapped[:4]})

    walk(top_instances, "", {}, None)
    if not found["hbt"]:
        raise RunError(f"no HBT found in the cells {', '.join(HBT_CELLS)}")
    if not found["lv"]:
        raise RunError(f"no sg13_lv device found in the cells {', '.join(LV_CELLS)}")
    return found


def top_instances(deck):
    """The deck's own x instances as (name, nodes, cell)."""
    instances = []
    for line in logical_lines(deck):
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        if words[0].startswith("x") and plain:
            instances.append((words[0], plain[:-1], plain[-1]))
    return instances


def voltage(net):
    return "0" if net == "0" else f"v({net})"


# Deck writing

def probe_text(found, thermal):
    """.ic presets of the HBT thermal nodes and the saved vectors."""
    lines = [f".ic v({path}.t)={value:.4g}" for path, value in sorted(thermal.items())]
    nets = {f"{OSCILLATOR}.{node}" for node in TANK_NODES}
    for device in found["hbt"]:
        nets.update(net for net in (device["c"], device["b"], device["e"]) if net != "0")
    for device in found["lv"]:
        nets.update(net for net in device["nets"] if net != "0")
    saves = [f"v({net})" for net in sorted(nets)] + ["v(amp_low)", "v(amp_high)"]
    saves += [f"v({device['path']}.t)" for device in found["hbt"]]
    saves += [f"@q.{device['path']}.qnpn13g2[ic]" for device in tail_devices(found)]
    lines += [".save " + " ".join(saves[index:index + 6]) for index in range(0, len(saves), 6)]
    return "\n".join(lines) + "\n"


def tail_devices(found):
    net = f"{OSCILLATOR}.{TAIL_NET}"
    tail = [device for device in found["hbt"] if device["c"] == net]
    if not tail:
        raise RunError(f"no HBT has its collector on {net}")
    return tail


def measure_text(found):
    """Control lines that write the waveforms and echo stress and thermal probes."""
    tail = " + ".join(f"@q.{device['path']}.qnpn13g2[ic]" for device in tail_devices(found))
    tank = " ".join(f"v({OSCILLATOR}.{node})" for node in TANK_NODES)
    lines = [f"let tail_current = {tail}",
             f"wrdata waves.dat {tank} tail_current v(amp_low) v(amp_high)"]

    # HBT stress and end temperatures
    for device in found["hbt"]:
        collector, base, emitter = (voltage(device[key]) for key in "cbe")
        lines += [f"let stress = vecmax({collector} - {emitter})",
                  f"echo qvco_probe vce {device['path']} = $&stress",
                  f"let stress = vecmax({base} - {collector})",
                  f"echo qvco_probe vbc {device['path']} = $&stress",
                  f"let stress = vecmax({collector} - {base})",
                  f"echo qvco_probe vcb {device['path']} = $&stress",
                  f"let probe = v({device['path']}.t)",
                  "let final = probe[length(probe) - 1]",
                  f"echo qvco_probe thermal {device['path']} = $&final"]

    # sg13_lv stress between every two terminals
    for device in found["lv"]:
        for first in range(4):
            for second in range(first + 1, 4):
                one, other = device["nets"][first], device["nets"][second]
                if one == other:
                    continue
                lines += [f"let stress = vecmax(abs({voltage(one)} - {voltage(other)}))",
                          f"echo qvco_probe lv {device['path']}:{'dgsb'[first]}{'dgsb'[second]} = $&stress"]
    return "\n".join(lines) + "\n"


def expected_probes(found):
    keys = set()
    for device in found["hbt"]:
        keys.update({(kind, device["path"]) for kind in ("vce", "vbc", "vcb", "thermal")})
    for device in found["lv"]:
        for first in range(4):
            for second in range(first + 1, 4):
                if device["nets"][first] != device["nets"][second]:
                    keys.add(("lv", f"{device['path']}:{'dgsb'[first]}{'dgsb'[second]}"))
    return keys


def set_params(deck, values):
    """Replace parameter values on the deck's .param lines; every name must be there exactly once."""
    for name, value in values.items():
        pattern = rf"(?im)^(\.param\b[^\n]*?\b{re.escape(name)}=)(\S+)"
        text = f"{value:.6g}" if isinstance(value, (int, float)) else value
        deck, count = re.subn(pattern, lambda match: match[1] + text, deck)
        if count != 1:
            raise RunError(f"parameter {name} found {count} times in the deck")
    return deck


def resolve_includes(deck, header, netlist, generated):
    """Point the includes at the corner's header and netlist, the blocks, and inline generated text."""
    def replace(match):
        target = match[1]
        if target in generated:
            return generated[target].rstrip("\n")
        if target == "header.spice":
            return f".include {header}"
        if target == "netlist.spice":
            return f".include {netlist}"
        path = ROOT / target
        if not path.is_file():
            raise RunError(f"include {target} not found")
        return f".include {path}"
    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", replace, deck)


# Points

class Point:
    def __init__(self, band, vtune, code, kind="tuning", order=None, stretch=1.0, injection_hz=10e9):
        self.band, self.vtune, self.code, self.kind, self.order = band, vtune, code, kind, order
        self.stretch, self.injection_hz = stretch, injection_hz

    @property
    def name(self):
        order = f"_{self.order}" if self.order else ""
        kind = {"tuning": "", "level": "_l", "amplitude": "_a", "order": "_o"}[self.kind]
        return f"b{self.band}_v{round(self.vtune * 100):03d}_c{self.code}{order}{kind}"

    def longer(self):
        return Point(self.band, self.vtune, self.code, self.kind, self.order, self.stretch * EXTEND,
                     self.injection_hz)

    def params(self):
        values = {f"band{bit}": (self.band >> bit) & 1 for bit in range(3)}
        values.update({f"code{bit}": (self.code >> bit) & 1 for bit in range(3)})
        values["vt"] = self.vtune
        values["tstop"] = f"{RUN_NS[self.kind] * self.stretch:.6g}n"
        values["inj"] = INJECTION if self.order else 0.0
        values["inj_q"] = {"q": 90.0, "i": 270.0}.get(self.order, 270.0)
        values["finj"] = self.injection_hz
        return values


class Bench:
    def __init__(self, folder, header, netlist, jobs):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.template = TEMPLATE.read_text()
        blocks = re.findall(r"(?im)^\.include\s+(blocks/\S+)\s*$", self.template)
        texts = [Path(netlist).read_text(errors="replace")] + [(ROOT / name).read_text() for name in blocks]
        self.found = devices(read_subcircuits(texts), top_instances(self.template))
        self.detector = DETECTOR_CELL in self.found["cells"]
        self.supply = float(os.environ["SIGNOFF_VDD"])
        self.expected = expected_probes(self.found)
        self.slots = threading.Semaphore(jobs)
        self.lock = threading.Lock()
        self.results = {}
        self.pending = {}
        self.steps = []

    def start_thermal(self):
        return {device["path"]: THERMAL_START[self.role(device)]
                for device in self.found["hbt"] if self.role(device)}

    @staticmethod
    def role(device):
        """tail or core for the HBTs that carry no current until the tail turns on; the others,
        the start-up kick devices among them, are left at their operating-point temperature."""
        if device.get("kick"):
            return None
        if device["c"] == f"{OSCILLATOR}.{TAIL_NET}":
            return "tail"
        if device["c"] in {f"{OSCILLATOR}.{node}" for node in TANK_NODES}:
            return "core"
        return None

    def simulate(self, point, thermal, label):
        folder = self.folder / label
        folder.mkdir(parents=True, exist_ok=True)
        deck = set_params(self.template, point.params())
        generated = {"probes.spice": probe_text(self.found, thermal),
                     "measures.spice": measure_text(self.found)}
        deck = resolve_includes(deck, self.header, self.netlist, generated)
        (folder / "run.sp").write_text(deck)

        with self.slots:
            log(f"run {label} started")
            began = time.time()
            with open(folder / "run.log", "w") as output:
                status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                        stderr=subprocess.STDOUT).returncode
            seconds = time.time() - began
            log(f"run {label} ended in {seconds:.0f} s")
        text = (folder / "run.log").read_text(errors="replace")
        if status != 0 or FAILURE.search(text):
            tail = "\n".join(text.splitlines()[-12:])
            raise RunError(f"ngspice failed in run {label}\n{tail}")
        analysis = re.search(rf"Transient analysis time\s*=\s*({qvco_post.NUMBER})", text)
        steps = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
        if analysis and steps:
            with self.lock:
                self.steps.append((float(analysis[1]), int(steps[1])))

        try:
            waves = qvco_post.read_waves(folder / "waves.dat")
            probes = qvco_post.read_probes(folder / "run.log", self.expected)
        except MeasureError as error:
            raise RunError(f"run {label}: {error}") from None
        return waves, probes

    def read(self, point, thermal):
        """Settled figures of a point: simulate, check the last two windows agree, else rerun once longer."""
        for attempt in (1, 2):
            label = point.name if attempt == 1 else point.name + "_long"
            waves, probes = self.simulate(point, thermal, label)
            stop = waves["time"][-1]
            if stop < 1e-9 * RUN_NS[point.kind] * point.stretch * 0.999:
                raise RunError(f"run {label} ended at {stop:.4g} s")
            width = 1e-9 * WINDOW_NS
            try:
                first = qvco_post.window(waves, stop - 2 * width, stop - width)
                second = qvco_post.window(waves, stop - width, stop)
            except MeasureError as error:
                raise RunError(f"run {label}: {error}") from None
            moved = qvco_post.settled(first, second, frequency=point.kind in ("tuning", "level"),
                                      amplitude=point.kind != "order", flags=point.kind == "level",
                                      lag=point.kind == "order", supply=self.supply)
            thermal = {path: probes[("thermal", path)] for path in thermal}
            if not moved:
                break
            log(f"run {label} has not settled: {', '.join(moved)}")
            if attempt == 2:
                raise RunError(f"run {label} has not settled: {', '.join(moved)}")
            point = point.longer()

        result = dict(second)
        result["first"] = first
        result["thermal"] = thermal
        result["probes"] = probes
        result["label"] = label
        log(f"run {label}: {result['freq_ghz']:.4f} GHz, {result['amplitude_v']:.3f} V a side, "
            f"{result['tail_ma']:.2f} mA, Q lags I by {result['lag']:.3f} of a period")
        return result

    def get(self, point, thermal=None):
        """One result a point, shared by everything that asks for it."""
        key = point.name
        with self.lock:
            if key in self.results:
                return self.results[key]
            event = self.pending.get(key)
            owner = event is None
            if owner:
                event = self.pending[key] = threading.Event()
        if not owner:
            event.wait()
            with self.lock:
                if key not in self.results:
                    raise RunError(f"run {key} failed")
                return self.results[key]
        try:
            result = self.read(point, thermal or self.start_thermal())
            with self.lock:
                self.results[key] = result
            return result
        finally:
            event.set()

    def calibrated(self, result):
        if self.detector:
            return result["amp_low_v"] > 0.5 * self.supply
        return result["amplitude_v"] >= AMP_LOW

    def calibrate(self, band):
        """Lowest code that stops the calibration at mid-window, from level runs.

        The search steps from a guess, down while the code passes and up while it does not, until
        a passing code has a failing one below it or the search reaches the end of the codes.
        """
        levels = {}
        code = CODE_GUESS
        while True:
            levels[code] = self.get(Point(band, MID, code, "level"))
            passes = self.calibrated(levels[code])
            step = -1 if passes else 1
            if code + step not in CODES or code + step in levels:
                break
            code += step
        code = qvco_post.calibrated_code(levels, self.calibrated)
        if code is None:
            log(f"band {band}: no code reaches the calibration level, taking code {CODES[-1]}")
            code = CODES[-1]
        return code

    @staticmethod
    def source(band):
        """The calibrated band whose code a band runs at."""
        return min(CALIBRATION_BANDS, key=lambda calibrated: (abs(calibrated - band), -calibrated))

    def band(self, band):
        """Tuning runs at the window ends, and in the calibrated bands the mid-window level run
        and amplitude runs one code up for the stress."""
        source = self.source(band)
        code = self.calibrate(source)
        mid = self.get(Point(source, MID, code, "level"))
        if source != band:
            log(f"band {band} runs at code {code}, the calibrated code of band {source}")
        runs = {"code": code, "source": source}
        if source == band:
            runs["mid"] = mid
        for vtune in ENDS:
            runs[vtune] = self.get(Point(band, vtune, code), mid["thermal"])
            if source == band and code + 1 in CODES:
                above = self.results.get(Point(band, MID, code + 1, "level").name, mid)
                runs[(vtune, "above")] = self.get(Point(band, vtune, code + 1, "amplitude"), above["thermal"])
        return runs

    def order(self, code, order):
        """Order run in the order band from one injection, at that band's mid-window frequency."""
        mid = self.get(Point(ORDER_BAND, MID, self.calibrate(ORDER_BAND), "level"))
        level = self.results.get(Point(ORDER_BAND, MID, code, "level").name)
        point = Point(ORDER_BAND, MID, code, "order", order, injection_hz=1e9 * mid["freq_ghz"])
        return self.get(point, level["thermal"] if level else None)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("QVCO_JOBS", JOBS)),
                        help="ngspice processes side by side, at most 3")
    args = parser.parse_args(argv)
    jobs = max(1, min(args.jobs, JOBS))
    began = time.time()

    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RunError(f"missing environment {', '.join(missing)}")
        folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], jobs)
        found = bench.found
        log(f"{len(found['hbt'])} HBTs in {', '.join(HBT_CELLS)}, {len(tail_devices(found))} of them "
            f"on the tail, {len(found['lv'])} sg13_lv devices in {', '.join(LV_CELLS)}, "
            f"{jobs} runs side by side")
        if bench.detector:
            log("calibration stops at the lowest code at which amp_low is set")
        else:
            log(f"no peak detector in the netlist, so the calibration stops at the lowest code "
                f"with {AMP_LOW} V a side or more")

        # Every band and the order runs
        log(f"calibrating bands {', '.join(map(str, CALIBRATION_BANDS))} at {MID} V from code {CODE_GUESS}; "
            f"every other band runs at the code of the nearest of them")
        orders = [(code, order) for code in (CODES[0], CODES[-1]) for order in "iq"]
        with ThreadPoolExecutor(max_workers=len(BANDS) + len(orders)) as pool:
            band_futures = {band: pool.submit(bench.band, band) for band in BANDS}
            order_futures = {key: pool.submit(bench.order, *key) for key in orders}
            bands = {band: future.result() for band, future in band_futures.items()}
            order_runs = {key: future.result() for key, future in order_futures.items()}
    except (RunError, MeasureError, OSError) as error:
        print(f"qvco_run: error: {error}", file=sys.stderr)
        return 1

    try:
        lines = summary(bench, bands, order_runs)
    except MeasureError as error:
        print(f"qvco_run: error: {error}", file=sys.stderr)
        return 1
    # Cost
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage.ru_utime + usage.ru_stime) / 60
    wall = (time.time() - began) / 60
    if bench.steps:
        seconds = sum(entry[0] for entry in bench.steps)
        steps = sum(entry[1] for entry in bench.steps)
        log(f"{len(bench.steps)} runs, {1e3 * seconds / steps:.1f} ms a time step over {steps} steps")
    lines.append(f"qvco_cpu_min = {cpu:.2f}")
    lines.append(f"qvco_wall_min = {wall:.2f}")
    print("\n".join(lines), flush=True)
    return 0


def summary(bench, bands, order_runs):
    """The figure lines of the corner."""
    lines = []

    # Tuning at the window ends, and mid-window in the calibrated bands
    points = {}
    rows = []
    for band, runs in sorted(bands.items()):
        for vtune in (ENDS[0], MID, ENDS[1]):
            run = runs.get("mid" if vtune == MID else vtune)
            if run is None:
                continue
            points[(band, vtune)] = run["freq_ghz"]
            rows.append(f"{band},{vtune:.3f},{runs['code']},{runs['source']},{run['freq_ghz']:.6f},"
                        f"{run['amplitude_v']:.4f},{run['tail_ma']:.4f}\n")
    fmin, fmax, overlap, kvco = qvco_post.tuning_figures(points)
    lines += [f"fmin_ghz = {fmin:.4f}", f"fmax_ghz = {fmax:.4f}", f"overlap_pct = {overlap:.2f}"]
    lines += [f"kvco_b{band}_mhz_v = {kvco[band]:.1f}" for band in BANDS]
    with open(bench.folder / "tuning.csv", "w") as handle:
        handle.write("band,vtune_v,code,code_band,freq_ghz,amplitude_v,tail_ma\n")
        handle.writelines(rows)

    # Amplitude and tail at the codes the search ran
    for band in CALIBRATION_BANDS:
        for code in CODES:
            run = bench.results.get(Point(band, MID, code, "level").name)
            if run:
                lines.append(f"amp_b{band}_c{code}_v = {run['amplitude_v']:.4f}")
                lines.append(f"tail_b{band}_c{code}_ma = {run['tail_ma']:.3f}")
    calibrated = [(band, runs) for band, runs in sorted(bands.items()) if band in CALIBRATION_BANDS]
    lines += [f"cal_code_b{band} = {runs['code']}" for band, runs in calibrated]
    lines += [f"tail_cal_b{band}_ma = {runs['mid']['tail_ma']:.3f}" for band, runs in calibrated]
    for band, runs in calibrated:
        log(f"band {band}: code {runs['code']}, I {runs['mid']['amplitude_i_v']:.3f} V and "
            f"Q {runs['mid']['amplitude_q_v']:.3f} V a side")
        lines.append(f"amp_cal_v = {runs['mid']['amplitude_v']:.4f}")

    # Stress at the window ends, at the calibrated code and one above
    stress_runs = [runs[key] for runs in bands.values() for key in runs
                   if key in ENDS or (isinstance(key, tuple) and key[1] == "above")]
    kick = {device["path"] for device in bench.found["hbt"] if device.get("kick")}
    groups = {"lv_stress_v": ("lv", lambda path: True),
              "hbt_vce_v": ("vce", lambda path: path not in kick),
              "hbt_vbc_v": ("vbc", lambda path: path not in kick),
              "kick_vce_v": ("vce", lambda path: path in kick),
              "kick_vcb_v": ("vcb", lambda path: path in kick)}
    figures = {}
    for name, (kind, chosen) in groups.items():
        cases = [(value, run["label"], path) for run in stress_runs
                 for (probe, path), value in run["probes"].items() if probe == kind and chosen(path)]
        figures[name] = qvco_post.worst((case[0] for case in cases), max, name)
        where = next(case for case in cases if case[0] == figures[name])
        log(f"largest {name[:-2]} {figures[name]:.3f} V in run {where[1]} at {where[2]}")

    # A base-collector junction that never conducts forward reads zero
    figures["hbt_vbc_v"] = max(figures["hbt_vbc_v"], 0.0)
    lines += [f"{name} = {value:.4f}" for name, value in figures.items()]

    # Order from both injections at the lowest and highest code
    leads = []
    errors = []
    for (code, order), run in sorted(order_runs.items()):
        ok, error = qvco_post.i_leads(run["lag"])
        leads.append(ok)
        errors.append(error)
        log(f"code {code}, {order.upper()}-leading injection: Q lags I by {run['lag']:.3f} of a period, "
            f"I/Q error {error:+.1f} degrees, {'I leads' if ok else 'I does not lead'}")
    lines.append(f"i_leads_q = {int(all(leads))}")
    error = qvco_post.worst(errors, lambda values: max(values, key=abs), "iq_error_deg")
    lines.append(f"iq_error_deg = {error:.2f}")
    return lines


if __name__ == "__main__":
    sys.exit(main())
