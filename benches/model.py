#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from traphos import curves, model, phases, rawfile, spectrum  # noqa: E402

SAMPLE_RATE = 500e6
FULL_SCALE = 0.4
IN_RANGE = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
BEYOND = [0.8, 2.0, -0.8, -2.0]

# TONES
# 16384 samples with the tone in bin 127 (3.88 MHz), after 512 samples that let the
# bias pole and the start-up from the preset settle.
RECORD = 16384
WARM_UP = 512
TONE_BIN = 127
BAND_BINS = int(15.6e6 / SAMPLE_RATE * RECORD)

# CONVERT STIMULUS, AS IN benches/convert.sp
CONVERT_FIRST = 24.5e-9
CONVERT_SAMPLES = 128
CONVERT_FREQUENCY = 3.90625e6
CONVERT_DELAY = 25e-9


def tone_codes(binary, run, name, dbfs, table, noise):
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    frequency = TONE_BIN * SAMPLE_RATE / RECORD
    record = model.simulate(binary, run, name, table, WARM_UP + RECORD + 1, tone=(amplitude, frequency, 0.0), noise=noise)
    first = record[0][WARM_UP]
    return model.codes_from(record, first, RECORD)


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # CURVES FROM TRANSISTORS
    levels = IN_RANGE + BEYOND
    curves.simulate(run, "curves", curves.deck("Traphos model curves, transconductor and extracted rings at DC levels", levels))
    vin, fa, fb = curves.measure(run / "curves.raw", levels)
    table = run / "curves.txt"
    curves.write_table(table, vin, fa, fb)
    for level, a, b in zip(levels, fa, fb):
        print(f"note: curve {level:+.1f} V  ring A {a / 1e6:.2f} MHz  ring B {b / 1e6:.2f} MHz")

    # MODEL
    pole_ns = 3.0
    binary = model.build(run, pole_ns)
    noise = None

    codes = tone_codes(binary, run, "tone_1dbfs", -1.0, table, noise)
    print(f"snr_db = {spectrum.snr_db(codes, TONE_BIN, BAND_BINS):.3f}")
    codes = tone_codes(binary, run, "tone_6dbfs", -6.0, table, noise)
    print(f"sndr_db = {spectrum.sndr_db(codes, TONE_BIN, BAND_BINS):.3f}")

    amplitude = FULL_SCALE * 10 ** (-6 / 20)
    record = model.simulate(binary, run, "convert", table, 200, tone=(0.2, CONVERT_FREQUENCY, CONVERT_DELAY), noise=noise)
    codes = model.codes_from(record, CONVERT_FIRST, CONVERT_SAMPLES)
    print(f"convert_sndr_db = {spectrum.sndr_db(codes, 1, 4):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (curves.CurveError, model.ModelError, phases.DecodeError, rawfile.RawFileError, spectrum.SpectrumError) as error:
        raise SystemExit(f"model: {error}")
