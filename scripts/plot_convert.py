#!/usr/bin/env python3
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import scipy.fft  # noqa: E402

BAND_BINS = 4


def main():
    run, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    codes = np.loadtxt(run / "codes.txt")
    power = np.abs(scipy.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(np.maximum(power, 1e-12) / power.max())

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=90)
    left.step(np.arange(codes.size), codes, where="mid", lw=0.8)
    left.set_xlabel("sample")
    left.set_ylabel("CODE")
    left.set_title("-6 dBFS sine at fs/128")
    floor = -100
    bins = np.arange(1, power_db.size)
    heights = np.maximum(power_db[1:], floor) - floor
    right.bar(bins, heights, bottom=floor, width=0.8, color="0.6")
    right.bar(bins[:BAND_BINS], heights[:BAND_BINS], bottom=floor, width=0.8)
    right.set_xlabel("bin (fs/128), band in colour")
    right.set_ylabel("dB")
    right.set_title("spectrum of 128 samples")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
