#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from traphos import phases, rawfile  # noqa: E402

LEVELS = [0.4, 0.6, 1.0, 2.0, -0.4, -0.6, -1.0, -2.0]
ENDS = [60e-9 + 40e-9 * k for k in range(len(LEVELS))]
READ = 24e-9


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    data = rawfile.read_raw(run / "staircase.raw")
    time = data["time"]
    vdd = float(np.median(rawfile.voltage(data, "vdd")))
    clock = rawfile.voltage(data, "clk")
    vin = rawfile.voltage(data, "inp") - rawfile.voltage(data, "inn")
    qa = [rawfile.voltage(data, f"qa{i}") for i in range(phases.STAGES)]
    qb = [rawfile.voltage(data, f"qb{i}") for i in range(phases.STAGES)]

    # CODES OVER THE LAST 24 NS OF EACH LEVEL
    results = {}
    for level, end in zip(LEVELS, ENDS):
        try:
            _, reads = phases.sample_instants(time, clock, vdd, end - READ, int(READ / 2e-9) - 1)
        except phases.DecodeError as error:
            raise SystemExit(f"staircase: at {level} V, {error}")
        applied = float(np.mean(np.interp(reads, time, vin)))
        if abs(applied - level) > 0.02:
            raise SystemExit(f"staircase: input reads {applied:.4f} V where {level} V was applied")
        bits_a, _ = phases.sample_bits(time, qa, reads, vdd)
        bits_b, _ = phases.sample_bits(time, qb, reads, vdd)
        phase_a = [phases.phase(word) for word in bits_a]
        phase_b = [phases.phase(word) for word in bits_b]
        codes = phases.output_codes(phase_a, phase_b)
        results[level] = codes
        print(f"note: {level:+.1f} V  codes {codes.min()} to {codes.max()} (mean {codes.mean():+.2f})  "
              f"ring A advances {phases.advances(phase_a).min()} to {phases.advances(phase_a).max()}  "
              f"ring B advances {phases.advances(phase_b).min()} to {phases.advances(phase_b).max()}")

    # FOLD-BACK MARGIN AGAINST THE CODE AT 0.4 V OF THE SAME SIGN
    margin = np.inf
    for level, codes in results.items():
        if abs(level) > 0.4:
            sign = np.sign(level)
            reference = results[0.4 * sign].mean()
            margin = min(margin, float(np.min(sign * (codes - reference))))
    print(f"fold_margin_codes = {margin:.3f}")


if __name__ == "__main__":
    main()
