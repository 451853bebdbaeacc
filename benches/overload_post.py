#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from traphos import phases, rawfile  # noqa: E402

# level (V), step time (s); the first level holds from the start
LEVELS = [(-2.0, 0.0), (-0.8, 62e-9), (0.8, 122e-9), (2.0, 182e-9)]
HOLD = 60e-9
SETTLED = 10e-9
EARLY = (0.5e-9, 10.5e-9)


def frequency_mhz(time, loop, vdd, start, stop):
    """Ring frequency in MHz, or 0 for a ring that shows fewer than 3 crossings."""
    try:
        return phases.ring_frequency(time, loop, vdd / 2, start, stop) / 1e6
    except phases.DecodeError as error:
        if "only" not in str(error):
            raise
        print(f"note: {error}, read as 0 MHz")
        return 0.0


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    data = rawfile.read_raw(run / "overload.raw")
    time = data["time"]
    vdd = float(np.median(rawfile.voltage(data, "vdd")))
    loops = {
        "A": [rawfile.voltage(data, name) for name in phases.loop_names("pa", "na")],
        "B": [rawfile.voltage(data, name) for name in phases.loop_names("pb", "nb")],
    }
    vin = rawfile.voltage(data, "inp") - rawfile.voltage(data, "inn")

    fast, starved, early = [], [], []
    for level, step in LEVELS:
        stop = step + HOLD
        start = stop - SETTLED
        window = (time >= start) & (time <= stop)
        applied = float(np.mean(vin[window]))
        if abs(applied - level) > 0.02:
            raise SystemExit(f"overload: input reads {applied:.4f} V where {level} V was applied")

        # the input speeds up ring A when positive
        fast_ring, starved_ring = ("A", "B") if level > 0 else ("B", "A")
        fast.append(frequency_mhz(time, loops[fast_ring], vdd, start, stop))
        starved.append(frequency_mhz(time, loops[starved_ring], vdd, start, stop))
        early.append(frequency_mhz(time, loops[starved_ring], vdd, step + EARLY[0], step + EARLY[1]))
        print(f"note: vin {level:+.1f} V  fast ring {fast_ring} {fast[-1]:.2f} MHz  "
              f"starved ring {starved_ring} {starved[-1]:.2f} MHz settled, {early[-1]:.2f} MHz in the first 10 ns")

    print(f"overload_fast_mhz = {max(fast):.3f}")
    print(f"overload_starved_min_mhz = {min(starved):.3f}")
    print(f"overload_starved_max_mhz = {max(starved):.3f}")
    print(f"overload_starved_early_max_mhz = {max(early):.3f}")


if __name__ == "__main__":
    main()
