#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from traphos import phases, rawfile  # noqa: E402


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    data = rawfile.read_raw(run / "step.raw")
    time = data["time"]
    vdd = float(np.median(rawfile.voltage(data, "vdd")))
    for ring in "ab":
        loop = [rawfile.voltage(data, name) for name in phases.loop_names(f"p{ring}", f"n{ring}")]
        frequency = phases.ring_frequency(time, loop, vdd / 2, 24e-9, 40e-9)
        print(f"f{ring}_mhz = {frequency / 1e6:.4f}")


if __name__ == "__main__":
    main()
