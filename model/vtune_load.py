#!/usr/bin/env python3
"""Varactor load on vtune at each corner"""

import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
VOLTAGES = (0.3, 0.35, 0.45, 0.55, 0.65, 0.75, 0.8)
CORNERS = {
    "tt": {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "dio": "tt", "vdd": 1.2, "vcc": 2.5, "temp": 27},
    "ss_hot": {"mos": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "dio": "ss", "vdd": 1.14, "vcc": 2.375,
               "temp": 105},
    "ff_cold": {"mos": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs", "dio": "ff", "vdd": 1.26, "vcc": 2.625,
                "temp": -40},
}
CELLS = ("qvco_bank",)


def header(corner):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    cells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                         "sg13g2_stdcell.spice")
    values = CORNERS[corner]
    lines = [f".lib {models}/cornerMOSlv.lib mos_{values['mos']}",
             f".lib {models}/cornerRES.lib res_{values['res']}",
             f".lib {models}/cornerCAP.lib cap_{values['cap']}",
             f".lib {models}/cornerHBT.lib hbt_{values['hbt']}",
             f".lib {models}/cornerDIO.lib dio_{values['dio']}",
             f".temp {values['temp']}", f".param vdd={values['vdd']} vcc={values['vcc']}",
             f".include {cells}"]
    return "\n".join(lines) + "\n"


def table(text):
    """Frequency, conductance and capacitance from the pages that print writes."""
    columns, values = None, {}
    for line in text.splitlines():
        words = line.replace(",", " ").split()
        if words[:1] == ["Index"]:
            columns = words[1:]
            continue
        if columns and words and words[0].isdigit():
            row = values.setdefault(int(words[0]), {})
            for name, word in zip(columns, words[1:]):
                row[name] = float(word)
    rows = [values[index] for index in sorted(values)]
    if len(rows) < 10 or any(set(row) < {"frequency", "g", "c"} for row in rows):
        raise SystemExit("vtune_load: the AC run printed no complete table")
    return [(row["frequency"], row["c"], row["g"]) for row in rows]


def main():
    deck = open(os.path.join(HERE, "vtune_load.sp")).read()
    output = os.path.join(HERE, "vtune_load.csv")
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        # Use the kit's start-up file, which loads the OSDI device models
        init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(open(init).read())
        with open(os.path.join(folder, "netlist.spice"), "w") as handle:
            for cell in CELLS:
                handle.write(open(os.path.join(ROOT, "blocks", f"{cell}.spice")).read())
        for corner in CORNERS:
            with open(os.path.join(folder, "header.spice"), "w") as handle:
                handle.write(header(corner))
            for vtune in VOLTAGES:
                print(f"vtune_load: {corner} at {vtune} V", flush=True)
                text = re.sub(r"(?m)^\.param vtune_dc=\S+", f".param vtune_dc={vtune}", deck)
                with open(os.path.join(folder, "run.sp"), "w") as handle:
                    handle.write(text)
                result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                        env=dict(os.environ, PDK="ihp-sg13g2"))
                if result.returncode != 0:
                    raise SystemExit(f"vtune_load: ngspice failed at {corner}, {vtune} V")
                rows += [(corner, vtune, *point) for point in table(result.stdout)]
    with open(output, "w") as handle:
        handle.write("corner,vtune_v,freq_hz,c_f,g_s\n")
        for corner, vtune, freq, cap, conductance in rows:
            handle.write(f"{corner},{vtune:.2f},{freq:.6e},{cap:.5e},{conductance:.5e}\n")
    print(f"vtune_load: {len(rows)} points in {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
