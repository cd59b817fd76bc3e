#!/usr/bin/env python3
"""Model parameters as Verilog macros"""

import argparse
import json
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
MODEL = os.path.dirname(HERE)

BANDS = 8
VCO_VOLTS = [0.30, 0.35, 0.45, 0.55, 0.65, 0.75, 0.80]
TRIMS = 4
CODES = 8

# Keys the fit may leave out, with the value the models take
OPTIONAL = {
    ("pump", "preset_v"): [0.55, 0.35, 0.75],
    ("pump", "preset_ohm"): 165.0,
    ("pump", "vcp_max_v"): 1.15,
    ("pump", "vcp_min_v"): 0.05,
    ("filter", "cw_vcp_f"): 20e-15,
    ("filter", "cw_vtune_f"): 20e-15,
    ("vco", "tail_step"): 1.2,
    ("vco", "tail_code_nominal"): 4,
    ("vco", "amp_low_v"): 0.45,
    ("vco", "amp_high_v"): 0.60,
    ("vco", "start_min_a"): 0.0,
    ("vco", "startup_s"): 3e-9,
    ("vco", "directed_share"): 1.0,
    ("vco", "thermal_shift_hz"): 0.0,
    ("vco", "thermal_tau_s"): 12e-9,
    ("vco", "detector_delay_s"): 0.0,
}

SCALARS = [
    ("pump", "icp_up_a"), ("pump", "icp_dn_a"), ("pump", "static_offset_s"), ("pump", "ready_s"),
    ("pump", "preset_ohm"), ("pump", "vcp_max_v"), ("pump", "vcp_min_v"),
    ("pfd", "reset_pulse_s"), ("pfd", "window_s"),
    ("filter", "r1"), ("filter", "c1"), ("filter", "c2"), ("filter", "r3"), ("filter", "c3"),
    ("filter", "cw_vcp_f"), ("filter", "cw_vtune_f"),
    ("vco", "amplitude_v"), ("vco", "tail_a"), ("vco", "i_leads_after_wrong_start"), ("vco", "settle_s"),
    ("vco", "tail_step"), ("vco", "tail_code_nominal"), ("vco", "amp_low_v"), ("vco", "amp_high_v"),
    ("vco", "start_min_a"), ("vco", "startup_s"), ("vco", "directed_share"),
    ("vco", "thermal_shift_hz"), ("vco", "thermal_tau_s"), ("vco", "detector_delay_s"),
    ("divider", "delay_s"),
    ("monitor", "trip_low_v"), ("monitor", "trip_high_v"),
    ("reference", "freq_hz"),
]

POSITIVE = {("pump", "icp_up_a"), ("pump", "icp_dn_a"), ("pump", "preset_ohm"), ("pfd", "reset_pulse_s"),
            ("pfd", "window_s"), ("filter", "r1"), ("filter", "c1"), ("filter", "c2"), ("filter", "r3"),
            ("vco", "amplitude_v"), ("vco", "tail_a"), ("vco", "settle_s"), ("vco", "tail_step"),
            ("vco", "startup_s"), ("vco", "thermal_tau_s"), ("reference", "freq_hz")}


class ParamsError(Exception):
    pass


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{where} must be a finite number, not {value!r}")
    return float(value)


def lookup(params, section, key):
    if section in params and key in params[section]:
        return params[section][key]
    if (section, key) in OPTIONAL:
        return OPTIONAL[(section, key)]
    raise ParamsError(f"{section}.{key} is missing")


def check(params):
    """Every value the models read, checked and flattened."""
    if not isinstance(params, dict):
        raise ParamsError("the parameters must be a JSON object")
    flat = {}
    for section, key in SCALARS:
        value = number(lookup(params, section, key), f"{section}.{key}")
        if (section, key) in POSITIVE and value <= 0:
            raise ParamsError(f"{section}.{key} must be positive, not {value}")
        flat[(section, key)] = value
    if flat[("vco", "i_leads_after_wrong_start")] not in (0.0, 1.0):
        raise ParamsError("vco.i_leads_after_wrong_start must be 0 or 1")
    if not flat[("monitor", "trip_low_v")] < flat[("monitor", "trip_high_v")]:
        raise ParamsError("monitor.trip_low_v must be below monitor.trip_high_v")

    # pump tables
    trims = lookup(params, "pump", "trim_ratio")
    if not isinstance(trims, list) or len(trims) != TRIMS:
        raise ParamsError(f"pump.trim_ratio must hold {TRIMS} ratios")
    flat["trim_ratio"] = [number(value, "pump.trim_ratio") for value in trims]
    presets = lookup(params, "pump", "preset_v")
    if not isinstance(presets, list) or len(presets) != 3:
        raise ParamsError("pump.preset_v must hold the mid, low and high presets")
    flat["preset_v"] = [number(value, "pump.preset_v") for value in presets]

    # oscillator table
    vco = lookup(params, "vco", "vtune_v")
    freqs = lookup(params, "vco", "freq_hz")
    if not isinstance(vco, list) or len(vco) < 2:
        raise ParamsError("vco.vtune_v must hold two points or more")
    volts = [number(value, "vco.vtune_v") for value in vco]
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise ParamsError("vco.vtune_v must rise")
    if not isinstance(freqs, list) or len(freqs) != BANDS:
        raise ParamsError(f"vco.freq_hz must hold {BANDS} bands")
    table = []
    for band, row in enumerate(freqs):
        if not isinstance(row, list) or len(row) != len(volts):
            raise ParamsError(f"vco.freq_hz band {band} must hold {len(volts)} points")
        values = [number(value, f"vco.freq_hz band {band}") for value in row]
        if any(value <= 0 for value in values) or any(b <= a for a, b in zip(values, values[1:])):
            raise ParamsError(f"vco.freq_hz band {band} must be positive and rise with vtune")
        table.append(values)
    flat["vco_volts"] = volts
    flat["vco_table"] = table

    # Amplitude and tail current by code: measured tables where the fit gives them, otherwise a
    # geometric step about the nominal code, as the logic bench's synthetic cases set it
    vco_section = params.get("vco", {})
    if "amplitude_by_code_v" in vco_section or "tail_by_code_a" in vco_section:
        for key in ("amplitude_by_code_v", "tail_by_code_a"):
            values = vco_section.get(key)
            if not isinstance(values, list) or len(values) != CODES:
                raise ParamsError(f"vco.{key} must hold {CODES} values, one a tail code")
            flat[key] = [number(value, f"vco.{key}") for value in values]
            if min(flat[key]) <= 0:
                raise ParamsError(f"vco.{key} must be positive")
    else:
        step = flat[("vco", "tail_step")]
        nominal = flat[("vco", "tail_code_nominal")]
        flat["amplitude_by_code_v"] = [flat[("vco", "amplitude_v")] * step ** (code - nominal) for code in range(CODES)]
        flat["tail_by_code_a"] = [flat[("vco", "tail_a")] * step ** (code - nominal) for code in range(CODES)]

    # varactor load on vtune
    load = params.get("vtune_load")
    if not isinstance(load, list) or not load:
        raise ParamsError("vtune_load must hold one point or more")
    rows = []
    for index, point in enumerate(load):
        if not isinstance(point, dict):
            raise ParamsError(f"vtune_load point {index} must be an object")
        try:
            row = [number(point[name], f"vtune_load[{index}].{name}")
                   for name in ("vtune_v", "c_high_f", "c_series_f", "r_series_ohm")]
        except KeyError as missing:
            raise ParamsError(f"vtune_load point {index} has no {missing.args[0]}") from None
        if min(row[1:]) <= 0:
            raise ParamsError(f"vtune_load point {index} must have positive capacitances and resistance")
        rows.append(row)
    rows.sort()
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise ParamsError("vtune_load has two points at the same vtune")
    flat["load"] = rows
    return flat


def real(value):
    return f"{value:.12e}"


def macro_name(section, key):
    return f"RNM_{section}_{key}".upper()


def render(flat, source):
    lines = [f"// Generated by model/rnm/params_svh.py from {source}", ""]
    for section, key in SCALARS:
        lines.append(f"`define {macro_name(section, key)} {real(flat[(section, key)])}")

    # tables as statements on the arrays a model passes in
    trims = " ".join(f"r[{index}] = {real(value)};" for index, value in enumerate(flat["trim_ratio"]))
    lines.append(f"`define RNM_TRIM_TABLE(r) {trims}")
    presets = " ".join(f"v[{index}] = {real(value)};" for index, value in enumerate(flat["preset_v"]))
    lines.append(f"`define RNM_PRESET_TABLE(v) {presets}")
    amplitudes = " ".join(f"a[{code}] = {real(value)};" for code, value in enumerate(flat["amplitude_by_code_v"]))
    currents = " ".join(f"i[{code}] = {real(value)};" for code, value in enumerate(flat["tail_by_code_a"]))
    lines.append(f"`define RNM_VCO_AMPLITUDE_TABLE(a, i) {amplitudes} {currents}")
    lines.append(f"`define RNM_VCO_POINTS {len(flat['vco_volts'])}")
    lines.append(f"`define RNM_VCO_BANDS {BANDS}")
    volts = " ".join(f"v[{index}] = {real(value)};" for index, value in enumerate(flat["vco_volts"]))
    points = len(flat["vco_volts"])
    freqs = " ".join(f"f[{band * points + index}] = {real(value)};"
                     for band, row in enumerate(flat["vco_table"]) for index, value in enumerate(row))
    lines.append(f"`define RNM_VCO_TABLE(v, f) {volts} {freqs}")
    lines.append(f"`define RNM_LOAD_POINTS {len(flat['load'])}")
    load = " ".join(f"v[{index}] = {real(row[0])}; ch[{index}] = {real(row[1])}; cs[{index}] = {real(row[2])};"
                    f" rs[{index}] = {real(row[3])};" for index, row in enumerate(flat["load"]))
    lines.append(f"`define RNM_LOAD_TABLE(v, ch, cs, rs) {load}")
    return "\n".join(lines) + "\n"


def write_svh(params_path, out_path):
    try:
        with open(params_path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise ParamsError(f"cannot read {params_path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParamsError(f"{params_path} is not JSON: {error}") from None
    flat = check(params)
    text = render(flat, os.path.basename(params_path))
    with open(out_path, "w") as handle:
        handle.write(text)
    return flat


def default_params():
    """Typical parameters from the linear model's values, the typical oscillator curve and the vtune load."""
    sys.path.insert(0, MODEL)
    import numpy as np
    import loop_linear

    volts, freqs = loop_linear.read_kvco(os.path.join(MODEL, "kvco_tt.csv"))
    curve = [float(np.interp(vtune, volts, freqs)) for vtune in VCO_VOLTS]

    # A wrong start recovers, as the qvco bench's Q-leading starts do at every corner. The typical
    # curve is band 4 (10.006 GHz at 0.52 V in the loop bench's calibration). The other
    # bands are scaled from it by the steps that put band 0 at 9.02 GHz at 0.3 V and band 7 at
    # 10.97 GHz at 0.8 V, the qvco bench's typical range.
    step_down = (curve[0] / 9.02e9) ** (1 / 4)
    step_up = (10.97e9 / curve[-1]) ** (1 / 3)
    table = []
    for band in range(BANDS):
        step = step_down if band < 4 else step_up
        table.append([value * step ** (band - 4) for value in curve])

    load_table = loop_linear.read_load(os.path.join(MODEL, "vtune_load.csv"))
    load = []
    for vtune in loop_linear.load_voltages(load_table, "tt"):
        high, series, resistance = loop_linear.fit_load(*load_table[("tt", vtune)])
        load.append({"vtune_v": vtune, "c_high_f": high, "c_series_f": series, "r_series_ohm": resistance})

    filt = dict(loop_linear.FILTER)
    return {
        "note": "Generated by model/rnm/params_svh.py --default from model/loop_linear.py's filter and pump"
                " values, model/kvco_tt.csv (band 4) and model/vtune_load.csv, with the typical block figures"
                " of the README for the PFD, pump, monitor and band range. Regenerate it; do not edit it.",
        "corner": "tt",
        "source": "schematic",
        "pump": {"icp_up_a": loop_linear.ICP, "icp_dn_a": loop_linear.ICP,
                 "trim_ratio": list(loop_linear.ICP_TRIMS), "static_offset_s": 2.18e-12, "ready_s": 32.2e-9,
                 "preset_v": [0.55, 0.35, 0.75], "preset_ohm": 165.0,
                 "vcp_max_v": 1.15, "vcp_min_v": 0.05},
        "pfd": {"reset_pulse_s": 0.42e-9, "window_s": 142e-12},
        "filter": {"r1": filt["r1"], "c1": filt["c1"], "c2": filt["c2"], "r3": filt["r3"], "c3": filt["c3"],
                   "cw_vcp_f": loop_linear.WIRE_VCP, "cw_vtune_f": loop_linear.WIRE_VTUNE},
        "vtune_load": load,
        "vco": {"vtune_v": VCO_VOLTS, "freq_hz": table,
                "measured": [[4, float(v), float(f)] for v, f in zip(volts, freqs)],
                "amplitude_v": 0.5, "tail_a": 6e-3, "i_leads_after_wrong_start": 1, "settle_s": 15e-9,
                "tail_step": 1.2, "tail_code_nominal": 4, "amp_low_v": 0.45, "amp_high_v": 0.60,
                "start_min_a": 0.0, "startup_s": 3e-9, "directed_share": 1.0,
                "thermal_shift_hz": 0.0, "thermal_tau_s": 12e-9},
        "divider": {"delay_s": 250e-12},
        "monitor": {"trip_low_v": 0.299, "trip_high_v": 0.801},
        "reference": {"freq_hz": 312.5e6},
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", nargs="?", help="params.json to turn into macros")
    parser.add_argument("--out", help="model_params.svh to write, or the JSON file with --default")
    parser.add_argument("--default", action="store_true", help="write the typical default parameters")
    args = parser.parse_args()
    try:
        if args.default:
            if not args.out:
                raise ParamsError("--default needs --out")
            params = default_params()
            check(params)
            with open(args.out, "w") as handle:
                json.dump(params, handle, indent=1)
                handle.write("\n")
            print(f"params_svh: wrote {args.out}")
            return 0
        if not args.params or not args.out:
            raise ParamsError("give params.json and --out")
        write_svh(args.params, args.out)
        print(f"params_svh: wrote {args.out} from {args.params}")
        return 0
    except ParamsError as error:
        print(f"params_svh: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
