#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from traphos import curves, fit, phases  # noqa: E402

LEVELS = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
SAMPLE_RATE = 500e6


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        x, fa, fb = curves.measure(run / "tune.raw", LEVELS)
    except curves.CurveError as error:
        raise SystemExit(f"tune: {error}")
    for level, a, b in zip(LEVELS, fa, fb):
        print(f"note: vin {level:+.1f} V  ring A {a / 1e6:.2f} MHz  ring B {b / 1e6:.2f} MHz")
    report(x, fa, fb)


def report(x, fa, fb):
    """Figures of the two rings' curves, frequencies in Hz."""
    fa = np.array(fa) / 1e6
    fb = np.array(fb) / 1e6
    in_range = np.concatenate([fa, fb])
    difference = fa - fb
    slope, _ = fit.line(x, difference)
    print(f"fmin_mhz = {in_range.min():.3f}")
    print(f"fmax_mhz = {in_range.max():.3f}")
    print(f"linearity_pct = {fit.linearity_pct(x, difference):.4f}")
    print(f"difference_gain_mhz_per_v = {slope:.3f}")
    print(f"gain_codes_per_v = {slope * 1e6 * phases.CODES / SAMPLE_RATE:.3f}")


if __name__ == "__main__":
    main()
