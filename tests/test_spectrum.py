import numpy as np
import pytest

from traphos import spectrum

N = 128


def tone(amplitude, harmonic):
    return amplitude * np.sin(2 * np.pi * harmonic * np.arange(N) / N)


def test_known_cubic():
    # x + c x^3 with x = A sin: the third harmonic is c A^3 / 4, the fundamental A + 3 c A^3 / 4
    amplitude, c = 6.4, 0.002
    x = tone(amplitude, 1)
    expected = 20 * np.log10((amplitude + 0.75 * c * amplitude ** 3) / (c * amplitude ** 3 / 4))
    assert spectrum.sndr_db(x + c * x ** 3, 1, 4) == pytest.approx(expected, abs=1e-6)


def test_factor_of_two_in_distortion():
    base = spectrum.sndr_db(tone(6.0, 1) + tone(0.06, 2), 1, 4)
    half = spectrum.sndr_db(tone(6.0, 1) + tone(0.03, 2), 1, 4)
    assert base == pytest.approx(40.0, abs=1e-6)
    assert half - base == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_out_of_band_is_ignored():
    assert spectrum.sndr_db(tone(6.0, 1) + tone(1.0, 5), 1, 4) == float("inf")


def test_dc_is_ignored():
    assert spectrum.sndr_db(tone(6.0, 1) + tone(0.06, 3) + 3.0, 1, 4) == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("record", [np.zeros(5), np.array([np.nan] * N)])
def test_bad_records_fail(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record, 1, 4)


def test_signal_bin_outside_band_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(6.0, 1), 5, 4)
