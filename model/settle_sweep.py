#!/usr/bin/env python3
"""Settling sweep of the behavioural loop"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import measure  # noqa: E402

VECTORS = ["v(ref_pfd)", "v(fb)", "v(vtune)", "v(vcc)", "i(vvcc)", "v(vdd)", "i(vvdd)"]
KVCO_SCALES = (0.7, 1.0, 1.4)
ICP_TRIMS = (0.75, 1.0, 1.25, 1.5)


def set_param(deck, name, value):
    pattern = rf"(\.param\b[^\n]*\b{name}=)[^\s]+"
    deck, count = re.subn(pattern, rf"\g<1>{value}", deck, count=1)
    if count != 1:
        raise measure.MeasureError(f"parameter {name} not found in the deck")
    return deck


def run_case(run_dir, template, name, case):
    folder = os.path.join(run_dir, name)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(HERE, "loop_blocks.spice"), folder)

    # Write the case deck
    deck = template
    for key, value in case.items():
        deck = set_param(deck, key, value)
    with open(os.path.join(folder, "loop_model.sp"), "w") as handle:
        handle.write(deck)

    # Run it and pair the edges
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "loop_model.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise measure.MeasureError(f"{name}: ngspice exited with {status}")
    data = measure.read_wrdata(os.path.join(folder, "loop.dat"), VECTORS)
    level = float(np.mean(data["v(vdd)"][1])) / 2
    ref_edges = measure.crossings(*data["v(ref_pfd)"], level, "rise")
    fb_edges = measure.crossings(*data["v(fb)"], level, "rise")
    _, errors = measure.phase_errors(ref_edges, fb_edges)
    errors_ps = errors * 1e12
    return name, {
        "start_ps": abs(errors_ps[0]),
        "n20": measure.settle_cycles(errors_ps, 20),
        "n5": measure.settle_cycles(errors_ps, 5),
        "worst_ps": measure.worst_abs(errors_ps[-8:])[0],
        "offset_ps": float(np.mean(errors_ps[-8:])),
        "cycles": len(errors_ps),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_dir", nargs="?", default=os.getcwd())
    parser.add_argument("--icp-nominal", type=float, default=110e-6, help="pump current at trim 1, in A")
    parser.add_argument("--cycles", type=int, default=1400, help="reference cycles simulated a case")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    os.makedirs(args.run_dir, exist_ok=True)
    with open(os.path.join(HERE, "loop_model.sp")) as handle:
        template = handle.read()

    cases = {f"k{scale:.2f}_t{trim:.2f}": {"kvco_scale": scale, "icp_scale": trim * args.icp_nominal / 110e-6,
                                          "cycles": args.cycles}
             for scale in KVCO_SCALES for trim in ICP_TRIMS}
    print(f"settle_sweep: {len(cases)} cases of {args.cycles} cycles in {args.run_dir}", flush=True)

    # Run at most two decks at once
    failures = 0
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        futures = [pool.submit(run_case, args.run_dir, template, name, case) for name, case in cases.items()]
        for future in futures:
            try:
                name, result = future.result()
            except measure.MeasureError as error:
                print(f"settle_sweep: error: {error}", flush=True)
                failures += 1
                continue
            print(f"{name}: start {result['start_ps']:.1f} ps, n20 {result['n20']}, n5 {result['n5']},"
                  f" last 8 worst {result['worst_ps']:.2f} ps, mean {result['offset_ps']:.2f} ps"
                  f" over {result['cycles']} cycles", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
