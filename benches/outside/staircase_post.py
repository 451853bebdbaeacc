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
    time, vdd, clock, vin, qa, qb = rawfile.macro_waves(rawfile.read_raw(run / "staircase.raw"))

    # CODES OVER THE LAST 24 NS OF EACH LEVEL
    results = {}
    for level, end in zip(LEVELS, ENDS):
        try:
            phase_a, phase_b, _ = phases.level_phases(time, clock, vin, qa, qb, vdd, level, end - READ, int(READ / 2e-9) - 1, 0.02)
        except phases.DecodeError as error:
            raise SystemExit(f"staircase: at {level} V, {error}")
        # The fold-back is read on the rings' own difference, before the encoder's
        # overload rule would clamp it.
        codes = phases.advances(phase_a) - phases.advances(phase_b)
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
