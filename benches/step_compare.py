#!/usr/bin/env python3
"""Model against transistors on a phase step"""

import csv
import os

import numpy as np


class CompareError(Exception):
    pass


def read_errors(path):
    """Cycle numbers and phase errors in ps from a phase_errors.csv."""
    if not os.path.isfile(path):
        raise CompareError(f"{path} not found")
    cycles, errors = [], []
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"cycle", "error_ps"} <= set(reader.fieldnames):
            raise CompareError(f"{path} has no cycle and error_ps columns")
        for row in reader:
            try:
                cycles.append(int(row["cycle"]))
                errors.append(float(row["error_ps"]))
            except (TypeError, ValueError):
                raise CompareError(f"{path}: unreadable row {row}") from None
    if len(errors) < 2:
        raise CompareError(f"{path} holds {len(errors)} cycles")
    if any(b != a + 1 for a, b in zip(cycles, cycles[1:])):
        raise CompareError(f"{path}: cycles are not consecutive")
    if not np.all(np.isfinite(errors)):
        raise CompareError(f"{path}: an error is not finite")
    return np.array(cycles), np.array(errors)


def step_error_pct(transistor, model, cycles):
    """Largest gap between the two phase-error sequences over the run, in percent of the step.

    Both sequences start at the closing cycle, where the step is the transistor's first error.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if cycles < 1:
        raise CompareError("no cycles to compare")
    if len(transistor) < cycles + 1 or len(model) < cycles + 1:
        raise CompareError(f"{len(transistor)} transistor and {len(model)} model cycles, {cycles + 1} needed")
    step = transistor[0]
    if abs(step) < 1.0:
        raise CompareError(f"a step of {step:.3f} ps is too small to compare")
    if np.sign(model[0]) != np.sign(step) or abs(model[0] - step) > 0.05 * abs(step):
        raise CompareError(f"the model starts at {model[0]:.2f} ps, the transistors at {step:.2f} ps")
    gap = np.abs(model[: cycles + 1] - transistor[: cycles + 1])
    worst = int(np.argmax(gap))
    return float(100 * gap[worst] / abs(step)), worst
