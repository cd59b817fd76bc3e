#!/usr/bin/env python3
"""Transistor loop run at one corner."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import loop_post  # noqa: E402

REF_PERIOD = 3.2e-9
REF_EDGE = 40e-12
DIVIDE = 32
TARGET_HZ = DIVIDE / REF_PERIOD
START_ERROR = 120e-12
STEP = 2e-12
RAMP = 0.3e-9

# Reset release: the tail turns on once the bias has settled from the supply ramp
RELEASE = 18e-9
BANDS = 8
VTUNE_LOW, VTUNE_HIGH = 0.35, 0.75

# Calibration holds vtune at two levels and reads the tank frequency at the end of each
CALIBRATION_LEVELS = (0.45, 0.65)
CALIBRATION_HOLD = 14e-9
CALIBRATION_WINDOW = 3e-9

# The main run starts the reference once the oscillator and dividers have settled
QUIET = RELEASE + CALIBRATION_HOLD
CYCLES = int(os.environ.get("QPLL_LOOP_CYCLES", "24"))

OPTIONS = ".options method=trap abstol=1e-10 vntol=1e-5"


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCC")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"loop_run: missing environment {', '.join(missing)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder, float(os.environ["SIGNOFF_VDD"])


def ramp(level):
    return f"pwl(0 0 {RAMP:.3e} {level})"


def deck_head():
    """Kit header, blocks and the supplies ramped from zero."""
    return [
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'blocks' / 'qvco_osc.spice'}",
        f".include {ROOT / 'blocks' / 'qpll_top.spice'}",
        "",
        "* supplies ramped from zero",
        f"vvcc vcc 0 {ramp('{vcc}')}",
        f"vvdd vdd 0 {ramp('{vdd}')}",
        "",
    ]


def top_lines(band, ref_source, cp_en_source, vtune_hold):
    """Supplies, reference, held logic levels, qpll_top and its loads.

    Every supply and level ramps up from zero, and the tail is enabled once the bias has settled,
    so the oscillator's own directed start fires as it would after reset release.
    """
    lines = deck_head() + [
        "* reference generator, 50 Ohm source",
        f"vref ref_source 0 {ref_source}",
        "rref ref_source ref_pfd 50",
        "",
        "* sequencer outputs held at their locked values, 1 kOhm drive",
    ]
    levels = {"preset": 0, "trim0": 1, "trim1": 0, "tail_en": 1, "gate_en": 1}
    for index in range(3):
        levels[f"band{index}"] = (band >> index) & 1
    for net, level in levels.items():
        source = ramp("{vdd}") if level else "0"
        if net == "tail_en":
            source = f"pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 0.1e-9:.4e} {{vdd}})"
        lines.append(f"v{net} {net}_drive 0 {source}")
        lines.append(f"r{net} {net}_drive {net} 1k")
    lines += [
        f"vcp_en cp_en_drive 0 {cp_en_source}",
        "rcp_en cp_en_drive cp_en 1k",
        "",
        "* PLL",
        "xtop ref_pfd band0 band1 band2 cp_en preset trim0 trim1 tail_en gate_en",
        "+ out_i out_ib out_q out_qb fb in_window vctrl_low vctrl_high i_leads vtune vdd vcc 0 qpll_top",
        "",
        "* serializer input, 40 fF a side",
        "cload_i out_i 0 40f",
        "cload_ib out_ib 0 40f",
        "cload_q out_q 0 40f",
        "cload_qb out_qb 0 40f",
        "",
        "* preset drive on the vtune test point, opened before the loop closes",
        f"vhold vtune_hold 0 {vtune_hold:.5f}",
        "rhold vtune_hold vtune 10",
    ]
    return lines


def preset_lines(vpre):
    """.ic lines that charge the loop filter to vpre.

    A kit MIM capacitor is a 55 mOhm resistor in front of the capacitance, so every capacitor's
    inner node is preset along with the filter's own nodes.
    """
    nodes = ["xtop.vcp", "vtune", "xtop.xlpf.zero"]
    inside = False
    for raw in Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines():
        words = raw.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "lpf"
        elif inside and "cap_cmim" in (word.lower() for word in words):
            nodes.append(f"xtop.xlpf.{words[0].lower()}.1")
    if len(nodes) < 4:
        raise SystemExit("loop_run: no filter capacitors found in the netlist")
    settings = [f"v({node})={vpre:.5f}" for node in nodes]
    return [".ic " + " ".join(settings[index:index + 6]) for index in range(0, len(settings), 6)]


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    began = time.time()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    elapsed = time.time() - began
    data_file = folder / f"{name}.dat"
    failed = result.returncode != 0 or "simulation(s) aborted" in result.stdout
    if failed or not data_file.exists():
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise SystemExit(f"loop_run: ngspice failed in run {name}\n{tail}")
    print(f"run {name}: {elapsed:.0f} s", flush=True)
    return elapsed


def tank_frequency(t, v, start, stop):
    edges = measure.crossings(t, v, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 10:
        raise SystemExit(f"loop_run: {len(edges)} tank cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def calibrate(folder, band):
    """Hold vtune at two levels and return the tank frequency at the end of each.

    Only the bias and the blocks that load the tank are simulated here, which costs a third of
    the whole loop a time step and gives the same tank.
    """
    low, high = CALIBRATION_LEVELS
    hold = RELEASE + CALIBRATION_HOLD
    stop = hold + CALIBRATION_HOLD
    name = f"calibrate_b{band}"
    lines = [f"grove-quadra loop calibration, band {band}"] + deck_head() + [
        "* levels held as in the loop run",
    ]
    levels = {"gate_en": 1}
    for index in range(3):
        levels[f"band{index}"] = (band >> index) & 1
    for net, level in levels.items():
        lines.append(f"v{net} {net}_drive 0 {ramp('{vdd}') if level else '0'}")
        lines.append(f"r{net} {net}_drive {net} 1k")
    lines += [
        f"vtail_en tail_en_drive 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 0.1e-9:.4e} {{vdd}})",
        "rtail_en tail_en_drive tail_en 1k",
        "",
        "* bias, with a diode standing in for the pump input",
        "xbias iref vbt vdd vcc 0 bias",
        "xiref iref iref vdd vdd sg13_lv_pmos w=4u l=1u",
        "",
        "* oscillator and its 10 GHz loads, second divider as the first one's load",
        "xclk vtune band0 band1 band2 tail_en gate_en d1i_p d1i_n",
        "+ out_i out_ib out_q out_qb i_leads vbt vdd vcc 0 qpll_clocks",
        "xdiv2 d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbt vcc 0 cml_div2_5g",
        "cload_i out_i 0 40f",
        "cload_ib out_ib 0 40f",
        "cload_q out_q 0 40f",
        "cload_qb out_qb 0 40f",
        "",
        "* vtune held at two levels",
        f"vforce vtune_force 0 pwl(0 {low} {hold:.4e} {low} {hold + 0.1e-9:.4e} {high})",
        "rforce vtune_force vtune 10",
        "",
        OPTIONS,
        f".tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e} uic",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "save v(xclk.xosc.ti_p) v(xclk.xosc.ti_n)",
        "run",
        "let tank = v(xclk.xosc.ti_p) - v(xclk.xosc.ti_n)",
        f"wrdata {name}.dat tank",
        "quit",
        ".endc",
        ".end",
    ]
    simulate(folder, name, "\n".join(lines) + "\n")
    data = measure.read_wrdata(folder / f"{name}.dat", ["tank"])
    t, v = data["tank"]
    f_low = tank_frequency(t, v, hold - CALIBRATION_WINDOW, hold)
    f_high = tank_frequency(t, v, stop - CALIBRATION_WINDOW, stop)
    print(f"band {band}: {f_low / 1e9:.4f} GHz at {low} V, {f_high / 1e9:.4f} GHz at {high} V", flush=True)
    return f_low, f_high


def find_preset(folder):
    """Pick the band and the control voltage that put the oscillator on 10 GHz."""
    band = BANDS // 2
    tried = set()
    low, high = CALIBRATION_LEVELS
    while True:
        tried.add(band)
        f_low, f_high = calibrate(folder, band)
        gain = (f_high - f_low) / (high - low)
        if gain <= 0:
            raise SystemExit(f"loop_run: band {band} tunes the wrong way ({gain / 1e6:.0f} MHz/V)")
        vpre = low + (TARGET_HZ - f_low) / gain
        step = -1 if vpre < VTUNE_LOW else 1 if vpre > VTUNE_HIGH else 0
        if step == 0 or band + step in tried or not 0 <= band + step < BANDS:
            return band, vpre, gain
        band += step


def lock_run(folder, band, vpre, vdd):
    """Run quiet until fb has settled, place the reference ahead of fb, then close the loop."""
    stop = QUIET + 2 * REF_PERIOD + CYCLES * REF_PERIOD
    half = vdd / 2
    width = REF_PERIOD / 2 - REF_EDGE
    lines = ["grove-quadra transistor loop"]
    lines += top_lines(band, f"pulse(0 {{vdd}} 1 {REF_EDGE:.3e} {REF_EDGE:.3e} {width:.4e} {REF_PERIOD:.4e})",
                       f"pulse(0 {{vdd}} 1 100p 100p 1 2)", vpre)
    vectors = "v(ref_pfd) v(fb) v(vtune) v(vcc) i(vvcc) v(vdd) i(vvdd)"
    lines += [
        "",
        "* control voltage preset",
        *preset_lines(vpre),
        OPTIONS,
        f".tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e} uic",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        f"save {vectors}",
        f"stop when time > {QUIET:.4e}",
        "run",
        "",
        "* place the first reference edge ahead of the next fb edge but one",
        f"meas tran fb_last when v(fb)={half:.4f} rise=last",
        "let fb_end = fb_last - 1n",
        "",
        "* A failed measure keeps the value set before it, so a single fb edge falls back to the",
        "* nominal period instead of stopping the run.",
        f"let fb_prev = fb_last - {REF_PERIOD:.4e}",
        f"meas tran fb_prev when v(fb)={half:.4f} rise=last to=$&fb_end",
        "let fb_period = fb_last - fb_prev",
        f"if fb_period < {0.9 * REF_PERIOD:.4e}",
        f"  let fb_period = {REF_PERIOD:.4e}",
        "end",
        f"if fb_period > {1.1 * REF_PERIOD:.4e}",
        f"  let fb_period = {REF_PERIOD:.4e}",
        "end",
        f"let ref_delay = fb_last + 2 * fb_period - {START_ERROR + REF_EDGE / 2:.4e}",
        "let enable_delay = ref_delay + 1n",
        "print fb_last fb_period ref_delay",
        f"alter @vref[pulse] = [ 0 {vdd} $&ref_delay {REF_EDGE:.3e} {REF_EDGE:.3e} {width:.4e} {REF_PERIOD:.4e} ]",
        f"alter @vcp_en[pulse] = [ 0 {vdd} $&enable_delay 100p 100p 1 2 ]",
        "alter @rhold[resistance] = 1e15",
        "delete all",
        "resume",
        f"wrdata loop.dat {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    simulate(folder, "loop", "\n".join(lines) + "\n")


def main():
    folder, vdd = environment()
    began = time.time()

    band, vpre, gain = find_preset(folder)
    print(f"preset: band {band}, vtune {vpre:.4f} V, gain {gain / 1e6:.0f} MHz/V", flush=True)
    lock_run(folder, band, vpre, vdd)

    minutes = (time.time() - began) / 60
    print(f"band = {band}")
    print(f"vtune_preset_v = {vpre:.4f}")
    print(f"kvco_mhz_v = {gain / 1e6:.1f}")
    print(f"run_minutes = {minutes:.2f}")
    sys.stdout.flush()
    os.environ["SIGNOFF_DIR"] = str(folder)
    return loop_post.main()


if __name__ == "__main__":
    sys.exit(main())
