#!/usr/bin/env python3
"""Reference spur bench at one corner"""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import loop_settle  # noqa: E402
import spur_post  # noqa: E402

# First band to calibrate at each corner, where 10 GHz falls between 0.35 and 0.75 V
START_BAND = {"tt": 4, "ss_hot": 6, "ff_cold": 3}

# Settle to well inside the lock window before the ripple is read
CYCLES = 100
LOCK_LIMIT_PS = 20.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in START_BAND:
        print(f"spur_run: no start band for corner {corner!r}", file=sys.stderr)
        return 1
    began = time.time()

    # Measure the gain, then lock on it with the banks' load at fref
    try:
        band, vpre, points = loop_settle.find_preset(folder, START_BAND[corner])
        f0, gain = loop_settle.fit_points(points, vpre)
        print(f"spur_run: band {band}, preset {vpre:.4f} V, {gain / 1e6:.0f} MHz/V", flush=True)
        settled = loop_settle.settling_run(folder / "settle", band, points, vpre, CYCLES)
        if settled["phase_error_ps"] > LOCK_LIMIT_PS:
            raise loop_settle.SettleError(f"loop not locked: worst error {settled['phase_error_ps']:.1f} ps"
                                          f" over the last {loop_settle.WINDOW} cycles")
        data = measure.read_wrdata(folder / "settle" / "loop.dat", loop_settle.VECTORS)
        result = spur_post.spur_figures(*data["v(vtune)"], gain)
    except (loop_settle.SettleError, measure.MeasureError) as error:
        print(f"spur_run: error: {error}", file=sys.stderr)
        return 1

    print(f"band = {band}")
    print(f"vtune_preset_v = {vpre:.4f}")
    print(f"static_offset_ps = {settled['static_offset_ps']:.3f}")
    print(f"phase_error_ps = {settled['phase_error_ps']:.3f}")
    print(f"vtune_final_v = {settled['vtune_final_v']:.4f}")
    print(f"spur_harmonic = {result['spur_harmonic']}")
    print(f"ripple_uv = {result['ripple_uv']:.3f}")
    print(f"kvco_mhz_v = {result['kvco_mhz_v']:.1f}")
    print(f"ref_spur_dbc = {result['ref_spur_dbc']:.2f}")
    print(f"run_minutes = {(time.time() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
