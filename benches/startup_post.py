#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from traphos import phases, rawfile  # noqa: E402

CASES = {"stuck state": (10e-9, 40e-9), "enable-low pulse": (50e-9, 80e-9)}
TAIL = 8e-9


def loops(data):
    return {
        "A": [rawfile.voltage(data, name) for name in phases.loop_names("pa", "na")],
        "B": [rawfile.voltage(data, name) for name in phases.loop_names("pb", "nb")],
    }


def start_times(case, time, rings, vdd, enable, stop):
    """Time from enable to the fundamental mode of each ring, noted as it goes."""
    worst = 0.0
    for ring, loop in rings.items():
        try:
            settled = phases.fundamental_time(time, loop, vdd / 2, enable, stop)
        except phases.DecodeError as error:
            print(f"note: {case}, ring {ring}: {error}")
            settled = None
        if settled is None:
            settled = stop - enable
            print(f"note: {case}, ring {ring}: not settled within {settled * 1e9:.1f} ns of enable")
        else:
            frequency = phases.ring_frequency(time, loop, vdd / 2, stop - TAIL, stop)
            print(f"note: {case}, ring {ring}: {settled * 1e9:.2f} ns to {frequency / 1e6:.1f} MHz")
        worst = max(worst, settled)
    return worst


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = rawfile.read_raw(run / "startup.raw")
    except (OSError, rawfile.RawFileError) as error:
        raise SystemExit(f"startup: {error}")
    time = data["time"]
    vdd = float(np.median(rawfile.voltage(data, "vdd")))
    rises = phases.crossings(time, rawfile.voltage(data, "en"), vdd / 2, +1)
    rings = loops(data)

    worst = 0.0
    for case, (nominal, stop) in CASES.items():
        near = rises[np.abs(rises - nominal) < 1e-9]
        if near.size != 1:
            raise SystemExit(f"startup: no single EN rise near {nominal * 1e9:g} ns")
        worst = max(worst, start_times(case, time, rings, vdd, float(near[0]), stop))
    print(f"fundamental_ns = {worst * 1e9:.3f}")


if __name__ == "__main__":
    main()
