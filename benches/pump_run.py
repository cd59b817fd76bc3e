#!/usr/bin/env python3
"""Pump bench at one corner"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pump_post  # noqa: E402

FIGURE = re.compile(r"^([a-z]\w*) = (\S+)$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|interrupted due to error|timestep too small|failed!", re.I)

# Held, swept and window figures from the first deck; reset pulse and lock checks from the second
DECK_FIGURES = ("icp_up_ua", "icp_dn_ua", "cp_mismatch_pct", "in_window_ps")
OFFSET_FIGURES = ("reset_pulse_ps", "reset_pulse_dn_ps", "pump_enabled_ns",
                  "lock_window_035", "lock_window_055", "lock_window_075")

# The first bisection step settles from reference edge 28, ten cycles after the latest enable
LATEST_ENABLE_NS = 1 + 18 * 3.2


class RunError(Exception):
    pass


def simulate(folder, name, header, netlist):
    """Run one deck from benches/ in folder and return the figures it printed."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    text = text.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    (folder / f"{name}.sp").write_text(text)
    began = time.time()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    lines = result.stdout.splitlines()
    failures = [line.strip() for line in lines if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        raise RunError(f"ngspice failed in {folder / name}.sp: {(failures or lines[-1:])[0][:200]}")
    for line in lines:
        if line.startswith(f"{name}:"):
            print(line, flush=True)
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise RunError(f"{name} printed {line.strip()!r}") from None
    print(f"pump_run: {name} took {(time.time() - began) / 60:.1f} minutes", flush=True)
    return figures


def pick(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{deck} printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"pump_run: no usable environment ({error})")
        return 1
    began = time.time()
    for name in ("replica.txt", "held.txt", "sweep.txt", "bisect.txt"):
        (folder / name).unlink(missing_ok=True)

    # Held currents, sweeps and window, then the offset
    try:
        deck = simulate(folder, "pump", header, netlist)
        if deck.get("pump_ok") != 1:
            raise RunError("the pump deck's own checks failed")
        figures = pick(deck, DECK_FIGURES, "pump")
        offset = pick(simulate(folder, "pump_offset", header, netlist), OFFSET_FIGURES, "pump_offset")
    except RunError as error:
        print(f"pump_run: {error}")
        return 1
    figures.update(offset)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # A pump enabled late or a lock sampler that sees no lock voids the offset, not the other rows
    closed = [name for name in OFFSET_FIGURES if name.startswith("lock_window") and offset[name] < vdd / 2]
    if offset["pump_enabled_ns"] > LATEST_ENABLE_NS or closed:
        print(f"pump_run: pumps enabled at {offset['pump_enabled_ns']:.1f} ns (latest {LATEST_ENABLE_NS:.1f}),"
              f" in_window low in lock: {', '.join(closed) or 'none'}, so no static offset")
        (folder / "bisect.txt").unlink(missing_ok=True)

    # Settling, gains and static offset from the written waveforms
    status = pump_post.main()
    print(f"pump_run: {(time.time() - began) / 60:.1f} minutes in all")
    return status


if __name__ == "__main__":
    sys.exit(main())
