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


def plot_lock(runs, target):
    figure, axes = plt.subplots(figsize=(5, 3.5))
    for corner, source in runs:
        rows = read_csv(source, ["cycle", "error_ps"])
        axes.plot([row["cycle"] for row in rows], [row["error_ps"] for row in rows], linewidth=1, label=corner)
    for limit in (20, -20):
        axes.axhline(limit, color="0.6", linestyle="--", linewidth=0.8)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=120)
    plt.close(figure)


def corner_run(text):
    corner, separator, source = text.partition("=")
    if not separator or not corner or not source:
        raise argparse.ArgumentTypeError(f"expected CORNER=CSV, got {text!r}")
    return corner, source


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tuning", nargs=2, metavar=("CSV", "PNG"))
    parser.add_argument("--lock", metavar="PNG", help="lock transient plot of the CORNER=CSV runs")
    parser.add_argument("runs", nargs="*", type=corner_run, metavar="CORNER=CSV")
    args = parser.parse_args()
    if not args.tuning and not args.lock:
        parser.error("give --tuning or --lock")
    if bool(args.lock) != bool(args.runs):
        parser.error("--lock needs one or more CORNER=CSV runs, and the runs need --lock")

    try:
        if args.tuning:
            print(f"plots: {args.tuning[0]} -> {args.tuning[1]}")
            plot_tuning(*args.tuning)
        if args.lock:
            print(f"plots: {', '.join(source for _, source in args.runs)} -> {args.lock}")
            plot_lock(args.runs, args.lock)
    except (OSError, ValueError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
