#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import startup_post  # noqa: E402
from traphos import phases, rawfile, settling  # noqa: E402

RAMP = "supply ramp"
WINDOW = 30e-9
CLOCK_PERIOD = 2e-9
STARVE = {"A": "i(vstarve_a)", "B": "i(vstarve_b)"}


def supplies_up(time, data):
    """Time at which VDD and VDDH have both reached their final values (IBIAS rises with them)."""
    latest = 0.0
    for node in ("vdd", "vddh"):
        wave = rawfile.voltage(data, node)
        low = np.nonzero(wave < 0.999 * wave[-1])[0]
        if low.size:
            latest = max(latest, float(time[low[-1] + 1]))
    return latest


def ramp_case(path):
    """Start-up after the supply ramp, with the starve currents' settling as a note."""
    data = rawfile.read_raw(path)
    time = data["time"]
    vdd = float(rawfile.voltage(data, "vdd")[-1])
    rises = phases.crossings(time, rawfile.voltage(data, "en"), vdd / 2, +1)
    if rises.size != 1:
        raise SystemExit(f"startup_ramp: {rises.size} EN rises in the supply ramp run, where one was expected")
    enable = float(rises[0])
    stop = float(time[-1])
    if stop - enable < WINDOW - 1e-9:
        raise SystemExit(f"startup_ramp: the supply ramp run ends {(stop - enable) * 1e9:.1f} ns after EN")
    up = supplies_up(time, data)
    print(f"note: {RAMP}, EN rose {(enable - up) * 1e9:.0f} ns after the supplies and IBIAS reached their values")

    # Each starve current, averaged over a clock period to take out the clock's kicks,
    # against its mean with the ring running at the end of the run.
    for ring, name in STARVE.items():
        if name not in data:
            raise SystemExit(f"startup_ramp: no vector {name} in {path}")
        try:
            grid, current = settling.running_mean(time, data[name], CLOCK_PERIOD)
            reference = float(np.mean(current[grid >= stop - startup_post.TAIL]))
            taken = settling.settling_time(grid, current, up, enable, reference)
        except ValueError as error:
            raise SystemExit(f"startup_ramp: starve current {ring}: {error}")
        if taken is None:
            print(f"note: {RAMP}, starve current {ring} ({abs(reference) * 1e6:.2f} uA) not within 2% by EN")
        else:
            print(f"note: {RAMP}, starve current {ring} ({abs(reference) * 1e6:.2f} uA) within 2% "
                  f"{taken * 1e9:.0f} ns after the supplies reached their values")
    return startup_post.start_times(RAMP, time, startup_post.loops(data), vdd, enable, stop)


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        worst = ramp_case(run / "startup_ramp.raw")
    except (OSError, rawfile.RawFileError) as error:
        raise SystemExit(f"startup_ramp: {error}")
    print(f"fundamental_ns = {worst * 1e9:.3f}")


if __name__ == "__main__":
    main()
