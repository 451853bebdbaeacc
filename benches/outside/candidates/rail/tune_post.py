#!/usr/bin/env python3
import importlib.util
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[4]
sys.path.insert(0, str(ROOT))
from traphos import curves, phases, rawfile  # noqa: E402

# the figures are those of the macro's tune bench
SPEC = importlib.util.spec_from_file_location("tune_post", ROOT / "benches" / "tune_post.py")
TUNE_POST = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(TUNE_POST)

LEVELS = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]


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

    TUNE_POST.report(x, fa, fb)
    print(f"rail_min_v = {min(ra.min(), rb.min()):.4f}")


if __name__ == "__main__":
    main()
