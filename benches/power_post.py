#!/usr/bin/env python3
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from traphos import power, rawfile  # noqa: E402

# input level (V), window start (s), hold end (s), as benches/power.sp applies them
HOLDS = [(-0.4, 12e-9, 22.5e-9), (0.0, 40e-9, 50.5e-9), (0.4, 64e-9, 74.5e-9)]
PERIODS = 5


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = rawfile.read_raw(run / "power.raw")
        found = power.hold_powers(data, HOLDS, PERIODS)
    except (OSError, rawfile.RawFileError, power.PowerError) as error:
        raise SystemExit(f"power: {error}")

    for level, watts, (start, stop) in found:
        print(f"note: power at {level:+.3f} V input: {watts * 1e3:.4f} mW ({start * 1e9:.2f} to {stop * 1e9:.2f} ns)")
    print(f"power_mw = {max(watts for _, watts, _ in found) * 1e3:.4f}")


if __name__ == "__main__":
    main()
