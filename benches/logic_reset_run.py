#!/usr/bin/env python3
"""Reset test of the logic in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "logic_reset_tb"
END_MARKER = "logic_reset_tb: end"

SAMPLE_LINE = re.compile(r"^logic_reset_tb: (.+), (\d+) unknown$")
TOTAL_LINE = re.compile(r"^logic_reset_tb: unknown outputs (\d+) over (\d+) samples$")
SAMPLES = 4


class ResetRunError(Exception):
    pass


def unknown_outputs(text):
    """Unknown outputs over the bench's samples, checked against the sum of its sample lines."""
    lines = text.splitlines()
    if END_MARKER not in (line.strip() for line in lines):
        raise ResetRunError("the reset bench did not reach its end")
    counts = []
    totals = []
    for line in lines:
        if not line.startswith("logic_reset_tb:") or line.strip() == END_MARKER:
            continue
        total = TOTAL_LINE.match(line.strip())
        sample = SAMPLE_LINE.match(line.strip())
        if total:
            totals.append((int(total.group(1)), int(total.group(2))))
        elif sample:
            counts.append(int(sample.group(2)))
        else:
            raise ResetRunError(f"garbled line: {line!r}")
    if len(totals) != 1:
        raise ResetRunError(f"{len(totals)} total lines, expected 1")
    unknown, samples = totals[0]
    if samples != SAMPLES or len(counts) != SAMPLES:
        raise ResetRunError(f"{len(counts)} samples, expected {SAMPLES}")
    if sum(counts) != unknown:
        raise ResetRunError(f"samples add up to {sum(counts)}, the total says {unknown}")
    return unknown


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset")
    out.mkdir(parents=True, exist_ok=True)
    logic = sorted((ROOT / "logic").glob("*.sv"))
    try:
        if not logic:
            raise ResetRunError("no logic/*.sv")
        image = out / f"{TOP}.vvp"
        print("logic_reset: compiling", flush=True)
        compile_run = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image),
                                      str(ROOT / "benches" / f"{TOP}.sv")] + [str(path) for path in logic],
                                     capture_output=True, text=True)
        (out / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
        if compile_run.returncode != 0:
            raise ResetRunError(f"iverilog failed: {compile_run.stderr.strip()}")

        print("logic_reset: running", flush=True)
        sim = subprocess.run(["vvp", "-n", str(image)], cwd=out, capture_output=True, text=True)
        (out / "run.log").write_text(sim.stdout + sim.stderr)
        if sim.returncode != 0:
            raise ResetRunError(f"vvp failed with exit {sim.returncode}")
        for line in sim.stdout.splitlines():
            if line.startswith("  "):
                print(f"logic_reset:{line}", flush=True)
        unknown = unknown_outputs(sim.stdout)
    except ResetRunError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
