#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[4]))
from traphos import curves, fit, phases, rawfile  # noqa: E402

LEVELS = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
SAMPLE_RATE = 500e6


def measure(raw_path, levels):
    """As curves.measure, with each ring's crossings read at half its own rail."""
    data = rawfile.read_raw(raw_path)
    time = data["time"]
    loop_a = [rawfile.voltage(data, name) for name in phases.loop_names("pa", "na")]
    loop_b = [rawfile.voltage(data, name) for name in phases.loop_names("pb", "nb")]
    rail_a = rawfile.voltage(data, "xringa.rail")
    rail_b = rawfile.voltage(data, "xringb.rail")
    vin = rawfile.voltage(data, "inp") - rawfile.voltage(data, "inn")
    measured, fa, fb, ra, rb = [], [], [], [], []
    for k, level in enumerate(levels):
        start = curves.FIRST + curves.SEGMENT * k + curves.SETTLE
        stop = curves.FIRST + curves.SEGMENT * (k + 1)
        window = (time >= start) & (time <= stop)
        measured.append(float(np.mean(vin[window])))
        if abs(measured[-1] - level) > 0.01:
            raise curves.CurveError(f"input reads {measured[-1]:.4f} V where {level} V was applied")
        ra.append(float(np.mean(rail_a[window])))
        rb.append(float(np.mean(rail_b[window])))
        fa.append(phases.ring_frequency(time, loop_a, ra[-1] / 2, start, stop))
        fb.append(phases.ring_frequency(time, loop_b, rb[-1] / 2, start, stop))
    return np.array(measured), np.array(fa), np.array(fb), np.array(ra), np.array(rb)


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        x, fa, fb, ra, rb = measure(run / "tune.raw", LEVELS)
    except curves.CurveError as error:
        raise SystemExit(f"tune: {error}")
    for level, a, b, va, vb in zip(LEVELS, fa, fb, ra, rb):
        print(f"note: vin {level:+.1f} V  ring A {a / 1e6:.2f} MHz, rail {va:.3f} V"
              f"  ring B {b / 1e6:.2f} MHz, rail {vb:.3f} V")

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
    print(f"rail_min_v = {min(ra.min(), rb.min()):.4f}")


if __name__ == "__main__":
    main()
