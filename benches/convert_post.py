#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from traphos import phases, rawfile, spectrum  # noqa: E402

FIRST_SAMPLE = 25e-9
SAMPLES = 128
SIGNAL_BIN = 1
BAND_BINS = 4


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    data = rawfile.read_raw(run / "convert.raw")
    time = data["time"]
    vdd = float(np.median(rawfile.voltage(data, "vdd")))

    # SAMPLE INSTANTS
    try:
        falls, reads = phases.sample_instants(time, rawfile.voltage(data, "clk"), vdd, FIRST_SAMPLE - 0.5e-9, SAMPLES + 1)
    except phases.DecodeError as error:
        raise SystemExit(f"convert: {error}")

    # DECODE
    qa = [rawfile.voltage(data, f"qa{i}") for i in range(phases.STAGES)]
    qb = [rawfile.voltage(data, f"qb{i}") for i in range(phases.STAGES)]
    bits_a, unsettled_a = phases.sample_bits(time, qa, reads, vdd)
    bits_b, unsettled_b = phases.sample_bits(time, qb, reads, vdd)
    errors = 0
    phase_a, phase_b = [], []
    for word_a, word_b in zip(bits_a, bits_b):
        try:
            phase_a.append(phases.phase(word_a))
            phase_b.append(phases.phase(word_b))
        except phases.DecodeError as error:
            errors += 1
            print(f"note: undecodable word at sample {len(phase_a)}: {error}")
            break
    # SAMPLER WORDS
    # One line per sample, QA[15:0] then QB[15:0], each written bit 15 first.
    words = [f"{''.join(map(str, word_a[::-1]))} {''.join(map(str, word_b[::-1]))}" for word_a, word_b in zip(bits_a, bits_b)]
    (run / "words.txt").write_text("\n".join(words) + "\n")
    print(f"unsettled_bits = {unsettled_a + unsettled_b}")
    print(f"decode_errors = {errors}")

    # SETTLING AFTER THE SAMPLING EDGE
    settle = 0.0
    for wave in qa + qb:
        for direction in (+1, -1):
            for crossing in phases.crossings(time, wave, vdd / 2, direction):
                before = falls[falls < crossing]
                if before.size and crossing < falls[-1] + 2e-9:
                    settle = max(settle, crossing - before[-1])
    print(f"qa_settle_ns = {settle * 1e9:.4f}")

    # POWER DURING CONVERSION
    window = (time >= falls[0]) & (time <= falls[-1])
    supply = -(rawfile.voltage(data, "vdd") * data["i(vdd)"] + rawfile.voltage(data, "vddh") * data["i(vddh)"])
    power = np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    print(f"note: power during conversion {power * 1e3:.4f} mW")

    if errors:
        raise SystemExit("convert: the record could not be decoded, so no SNDR is given")
    codes = phases.output_codes(phase_a, phase_b)
    np.savetxt(run / "codes.txt", codes, fmt="%d")
    print(f"mean_code = {codes.mean():.4f}")
    print(f"code_span = {codes.max() - codes.min()}")
    print(f"sndr_db = {spectrum.sndr_db(codes, SIGNAL_BIN, BAND_BINS):.3f}")


if __name__ == "__main__":
    main()
