#!/usr/bin/env python3
"""Tuning and settling plots"""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_csv(path, columns):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: missing columns {missing}")
        rows = [{column: float(row[column]) for column in columns} for row in reader]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    return rows


def plot_tuning(source, target):
    rows = read_csv(source, ["band", "vtune_v", "freq_ghz"])
    figure, axes = plt.subplots(figsize=(5, 3.5))
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((row["vtune_v"], row["freq_ghz"]) for row in rows if int(row["band"]) == band)
        axes.plot(*zip(*points), marker="o", label=f"band {band}")
    axes.axhspan(9.8, 10.2, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target, dpi=120)
    plt.close(figure)


def plot_settling(source, target):
    rows = read_csv(source, ["cycle", "error_ps"])
    figure, axes = plt.subplots(figsize=(5, 3.5))
    axes.plot([row["cycle"] for row in rows], [row["error_ps"] for row in rows], linewidth=1)
    for limit in (20, -20):
        axes.axhline(limit, color="0.6", linestyle="--", linewidth=0.8)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps)")
    figure.tight_layout()
    figure.savefig(target, dpi=120)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tuning", nargs=2, metavar=("CSV", "PNG"))
    parser.add_argument("--settling", nargs=2, metavar=("CSV", "PNG"))
    args = parser.parse_args()
    if not args.tuning and not args.settling:
        parser.error("give --tuning or --settling")

    try:
        if args.tuning:
            print(f"plots: {args.tuning[0]} -> {args.tuning[1]}")
            plot_tuning(*args.tuning)
        if args.settling:
            print(f"plots: {args.settling[0]} -> {args.settling[1]}")
            plot_settling(*args.settling)
    except (OSError, ValueError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
