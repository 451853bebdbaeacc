import numpy as np
import scipy.fft


class SpectrumError(ValueError):
    pass


def sndr_db(codes, signal_bin, band_bins):
    """SNDR in dB over bins 1..band_bins, with the signal in signal_bin.

    The record must hold a whole number of signal periods, so no window is used.
    DC (bin 0) is left out.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 2 * band_bins + 2:
        raise SpectrumError(f"record of {codes.size} samples is too short for {band_bins} bins")
    if not np.all(np.isfinite(codes)):
        raise SpectrumError("record holds values that are not finite")
    if not 1 <= signal_bin <= band_bins:
        raise SpectrumError(f"signal bin {signal_bin} lies outside bins 1..{band_bins}")
    power = np.abs(scipy.fft.rfft(codes - codes.mean())) ** 2
    band = power[1:band_bins + 1]
    signal = band[signal_bin - 1]
    rest = band.sum() - signal
    if signal <= 0:
        raise SpectrumError("no signal in the signal bin")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def harmonic_bins(signal_bin, band_bins):
    """Bins of the signal's harmonics 2, 3, ... that fall inside bins 1..band_bins."""
    return [k * signal_bin for k in range(2, band_bins // signal_bin + 1)]


def snr_db(codes, signal_bin, band_bins):
    """SNR in dB over bins 1..band_bins: the in-band harmonics count as neither signal
    nor noise."""
    codes = np.asarray(codes, dtype=float)
    sndr_db(codes, signal_bin, band_bins)
    power = np.abs(scipy.fft.rfft(codes - codes.mean())) ** 2
    band = power[1:band_bins + 1].copy()
    signal = band[signal_bin - 1]
    for harmonic in harmonic_bins(signal_bin, band_bins):
        band[harmonic - 1] = 0.0
    rest = band.sum() - signal
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))
