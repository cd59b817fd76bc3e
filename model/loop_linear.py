#!/usr/bin/env python3
"""Linear loop figures"""

import argparse

import numpy as np

FREF = 312.5e6
N = 32
ICP = 110e-6
KVCO = 900e6
FILTER = {"r1": 1.35e3, "c1": 186e-12, "c2": 4.8e-12, "r3": 12.8e3, "c3": 0.6e-12}
KVCO_SCALES = (0.7, 1.0, 1.4)
ICP_TRIMS = (0.75, 1.0, 1.25, 1.5)


def open_loop(f, icp, kvco, r1, c1, c2, r3, c3, n=N):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    impedance = 1 / (admittance * (1 + s * r3 * c3))

    # The PFD gives icp/(2 pi) per radian and the VCO 2 pi kvco radians per volt-second
    return icp * kvco * impedance / (n * s)


def loop_figures(icp, kvco, r1, c1, c2, r3, c3, n=N):
    f = np.logspace(4, 9, 100001)
    gain = open_loop(f, icp, kvco, r1, c1, c2, r3, c3, n)
    closed = np.abs(gain / (1 + gain))

    # Find crossover and margin
    cross = np.nonzero(np.abs(gain) < 1)[0][0]
    margin = 180 + np.degrees(np.angle(gain[cross]))

    # Find the -3 dB point beyond the peak
    peak = int(np.argmax(closed))
    corner = peak + np.nonzero(closed[peak:] < 2 ** -0.5)[0][0]
    return {
        "crossover_mhz": f[cross] / 1e6,
        "phase_margin_deg": margin,
        "bandwidth_mhz": f[corner] / 1e6,
        "peaking_db": 20 * np.log10(closed[peak]),
    }


def step_error(times, step, icp, kvco, r1, c1, c2, r3, c3, n=N):
    # Error of a phase step as a sum of exponentials from the poles of
    # s Q / (s^2 Q + A (1 + s r1 c1)), where the filter admittance times
    # (1 + s r1 c1)(1 + s r3 c3) is s Q.
    gain = icp * kvco / n
    quotient = np.polyadd(np.polymul([c2], np.polymul([r1 * c1, 1], [r3 * c3, 1])),
                          np.polyadd(np.polymul([c1], [r3 * c3, 1]), np.polymul([c3], [r1 * c1, 1])))
    numerator = np.polymul(quotient, [1, 0])
    denominator = np.polyadd(np.polymul(quotient, [1, 0, 0]), gain * np.array([r1 * c1, 1]))
    poles = np.roots(denominator)
    derivative = np.polyder(denominator)
    residues = np.polyval(numerator, poles) / np.polyval(derivative, poles)
    times = np.asarray(times, dtype=float)
    return step * np.real(np.exp(np.outer(times, poles)) @ residues)


def settle(errors, limit, window=8):
    outside = np.nonzero(np.abs(errors) >= limit)[0]
    start = 0 if outside.size == 0 else int(outside[-1]) + 1
    return start if len(errors) - start >= window else -1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--icp", type=float, default=ICP, help="nominal pump current in A")
    parser.add_argument("--kvco", type=float, default=KVCO, help="nominal VCO gain in Hz/V")
    parser.add_argument("--step", type=float, default=150e-12, help="phase step in s")
    parser.add_argument("--cycles", type=int, default=4000)
    for name, value in FILTER.items():
        parser.add_argument(f"--{name}", type=float, default=value)
    args = parser.parse_args()
    values = {name: getattr(args, name) for name in FILTER}
    print("filter " + " ".join(f"{name}={value:.4g}" for name, value in values.items())
          + f" icp={args.icp:.4g} kvco={args.kvco:.4g}")

    # Sweep gain and trim
    times = np.arange(args.cycles) / FREF
    print(f"{'kvco':>5} {'trim':>5} {'fc_mhz':>7} {'pm_deg':>7} {'bw_mhz':>7} {'peak_db':>7}"
          f" {'n20':>5} {'n5':>5}")
    for scale in KVCO_SCALES:
        for trim in ICP_TRIMS:
            icp = args.icp * trim
            kvco = args.kvco * scale
            result = loop_figures(icp, kvco, **values)
            errors = step_error(times, args.step * 1e12, icp, kvco, **values)
            print(f"{scale:5.2f} {trim:5.2f} {result['crossover_mhz']:7.3f}"
                  f" {result['phase_margin_deg']:7.1f} {result['bandwidth_mhz']:7.3f}"
                  f" {result['peaking_db']:7.2f} {settle(errors, 20):5d} {settle(errors, 5):5d}")


if __name__ == "__main__":
    main()
