#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from traphos import fit, phases, rawfile  # noqa: E402

LEVELS = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
FIRST = 20e-9
SEGMENT = 17e-9
SETTLE = 9e-9
SAMPLE_RATE = 500e6


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    data = rawfile.read_raw(run / "tune.raw")
    time = data["time"]
    vdd = float(np.median(rawfile.voltage(data, "vdd")))
    loop_a = [rawfile.voltage(data, name) for name in phases.loop_names("pa", "na")]
    loop_b = [rawfile.voltage(data, name) for name in phases.loop_names("pb", "nb")]
    vin = rawfile.voltage(data, "inp") - rawfile.voltage(data, "inn")

    measured, fa, fb = [], [], []
    for k, level in enumerate(LEVELS):
        start = FIRST + SEGMENT * k + SETTLE
        stop = FIRST + SEGMENT * (k + 1)
        window = (time >= start) & (time <= stop)
        measured.append(float(np.mean(vin[window])))
        if abs(measured[-1] - level) > 0.01:
            raise SystemExit(f"tune: input reads {measured[-1]:.4f} V where {level} V was applied")
        fa.append(phases.ring_frequency(time, loop_a, vdd / 2, start, stop))
        fb.append(phases.ring_frequency(time, loop_b, vdd / 2, start, stop))
        print(f"note: vin {level:+.1f} V  ring A {fa[-1] / 1e6:.2f} MHz  ring B {fb[-1] / 1e6:.2f} MHz")

    fa = np.array(fa) / 1e6
    fb = np.array(fb) / 1e6
    x = np.array(measured)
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
