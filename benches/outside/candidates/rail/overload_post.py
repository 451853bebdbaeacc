#!/usr/bin/env python3
import importlib.util
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[4]
sys.path.insert(0, str(ROOT))
from traphos import phases, rawfile  # noqa: E402

# levels and windows are those of the macro's overload bench
SPEC = importlib.util.spec_from_file_location("overload_post", ROOT / "benches" / "overload_post.py")
OVERLOAD_POST = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(OVERLOAD_POST)

LEVELS = OVERLOAD_POST.LEVELS
HOLD = OVERLOAD_POST.HOLD
SETTLED = OVERLOAD_POST.SETTLED
EARLY = OVERLOAD_POST.EARLY


def frequency_mhz(time, loop, rail, start, stop):
    """Ring frequency in MHz read at half the ring's mean rail in the window, and that rail."""
    window = (time >= start) & (time <= stop)
    level = float(np.mean(rail[window]))
    try:
        return phases.ring_frequency(time, loop, level / 2, start, stop) / 1e6, level
    except phases.DecodeError as error:
        if "only" not in str(error):
            raise
        print(f"note: {error}, read as 0 MHz")
        return 0.0, level


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    data = rawfile.read_raw(run / "overload.raw")
    time = data["time"]
    loops = {
        "A": [rawfile.voltage(data, name) for name in phases.loop_names("pa", "na")],
        "B": [rawfile.voltage(data, name) for name in phases.loop_names("pb", "nb")],
    }
    rails = {"A": rawfile.voltage(data, "xringa.rail"), "B": rawfile.voltage(data, "xringb.rail")}
    vin = rawfile.voltage(data, "inp") - rawfile.voltage(data, "inn")

    fast, starved, early, starved_rails = [], [], [], []
    for level, step in LEVELS:
        stop = step + HOLD
        start = stop - SETTLED
        window = (time >= start) & (time <= stop)
        applied = float(np.mean(vin[window]))
        if abs(applied - level) > 0.02:
            raise SystemExit(f"overload: input reads {applied:.4f} V where {level} V was applied")

        # the input speeds up ring A when positive
        fast_ring, starved_ring = ("A", "B") if level > 0 else ("B", "A")
        frequency, fast_rail = frequency_mhz(time, loops[fast_ring], rails[fast_ring], start, stop)
        fast.append(frequency)
        frequency, starved_rail = frequency_mhz(time, loops[starved_ring], rails[starved_ring], start, stop)
        starved.append(frequency)
        starved_rails.append(starved_rail)
        frequency, _ = frequency_mhz(time, loops[starved_ring], rails[starved_ring],
                                     step + EARLY[0], step + EARLY[1])
        early.append(frequency)
        print(f"note: vin {level:+.1f} V  fast ring {fast_ring} {fast[-1]:.2f} MHz, rail {fast_rail:.3f} V  "
              f"starved ring {starved_ring} {starved[-1]:.2f} MHz, rail {starved_rail:.3f} V settled, "
              f"{early[-1]:.2f} MHz in the first 10 ns")

    print(f"overload_fast_mhz = {max(fast):.3f}")
    print(f"overload_starved_min_mhz = {min(starved):.3f}")
    print(f"overload_starved_max_mhz = {max(starved):.3f}")
    print(f"overload_starved_early_max_mhz = {max(early):.3f}")
    print(f"starved_rail_min_v = {min(starved_rails):.4f}")


if __name__ == "__main__":
    main()
