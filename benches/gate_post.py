"""Output gate pulse widths"""

import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

BEFORE_PERIODS = 3
AFTER_PERIODS = 7
PARK_SETTLE_PERIODS = 4
PARK_MARGIN_V = 0.1

# Tank amplitude runs of the deck, 0.4 and 0.6 V a side
RUNS = ("low", "high")


WaveError = measure.MeasureError


def read_wave(path):
    data = measure.read_table(path, 3, 10)
    return data[:, 0], data[:, 1], data[:, 2]


def crossings(time, value, level):
    return measure.signed_crossings(time, value, level)


def analyse(time, output, enable):
    # find the enable edges
    enable_level = 0.5 * (enable.max() + enable.min())
    if enable.max() - enable.min() < 0.5:
        raise WaveError("the enable never toggles")
    edges, edge_directions = crossings(time, enable, enable_level)
    parks = edges[edge_directions < 0]
    releases = edges[edge_directions > 0]
    if len(parks) == 0 or len(releases) == 0:
        raise WaveError("the run holds no park or no release")
    print(f"found {len(parks)} parks and {len(releases)} releases")

    # find the output period
    output_times, output_directions = crossings(time, output, 0.0)
    rising = output_times[output_directions > 0]
    if len(rising) < 4:
        raise WaveError("the output hardly toggles")
    period = float(numpy.median(numpy.diff(rising)))
    print(f"output period {period * 1e12:.2f} ps from {len(rising)} rising crossings")

    # measure every whole pulse inside each window
    narrowest = None
    count = 0
    for edge in edges:
        start = edge - BEFORE_PERIODS * period
        stop = edge + AFTER_PERIODS * period
        inside = (output_times >= start) & (output_times <= stop)
        window = output_times[inside]
        widths = numpy.diff(window)
        count += len(widths)
        if len(widths) and (narrowest is None or widths.min() < narrowest):
            narrowest = float(widths.min())
    if narrowest is None:
        raise WaveError("no whole pulse fell inside a window")
    print(f"checked {count} pulses in {len(edges)} windows")

    # check that the parked output stops and sits low
    # Fail the run when the output still toggles while parked, because a gate
    # that never parks keeps full pulses in every window and would pass.
    park_ok = True
    for park in parks:
        later = releases[releases > park]
        end = later[0] if len(later) else time[-1]
        settled = park + PARK_SETTLE_PERIODS * period
        toggles = numpy.count_nonzero((output_times > settled) & (output_times < end))
        if toggles:
            raise WaveError(f"the output crosses zero {toggles} times while parked after {park * 1e9:.3f} ns")
        parked = (time >= settled) & (time <= end)
        if not numpy.any(parked) or output[parked].max() > -PARK_MARGIN_V:
            park_ok = False
    print(f"outputs stay still in {len(parks)} parks")

    return {"min_pulse_pct": 100.0 * narrowest / period, "park_level_ok": int(park_ok)}


def worst(runs):
    """Narrowest pulse and park level over the runs, each a dict from analyse."""
    if not runs:
        raise WaveError("no run to judge")
    return {
        "min_pulse_pct": min(run["min_pulse_pct"] for run in runs.values()),
        "park_level_ok": min(run["park_level_ok"] for run in runs.values()),
    }


def main(argv):
    if len(argv) > 1:
        paths = {os.path.basename(path): path for path in argv[1:]}
    else:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        paths = {name: os.path.join(folder, f"gate_wave_{name}.dat") for name in RUNS}
    runs = {}
    try:
        for name, path in paths.items():
            print(f"reading {path}")
            runs[name] = analyse(*read_wave(path))
            print(f"{name}: min_pulse_pct {runs[name]['min_pulse_pct']:.2f}, park_level_ok {runs[name]['park_level_ok']}")
        figures = worst(runs)
    except WaveError as error:
        print(f"gate_post: {error}", file=sys.stderr)
        return 1
    print(f"min_pulse_pct = {figures['min_pulse_pct']:.2f}")
    print(f"park_level_ok = {figures['park_level_ok']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
