import importlib.util
import pathlib

import numpy as np
import pytest

from traphos import model, phases

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_spectrum", ROOT / "scripts" / "plot_spectrum.py")
plot_spectrum = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_spectrum)

RECORD = plot_spectrum.bench.RECORD
WARM_UP = plot_spectrum.bench.WARM_UP
TONE_FREQUENCY = 127 * 500e6 / RECORD


def sine(amplitude, bin_number):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(RECORD) / RECORD)


def tone_record(path, codes):
    """A model record of WARM_UP samples at CODE 5, then codes, with words that agree."""
    output = np.concatenate([np.full(WARM_UP, 5), codes]).astype(int)
    advance_a, advance_b = 12 + output, np.full(output.size, 12)
    phase_a = np.concatenate([[15], 15 + np.cumsum(advance_a)]) % phases.CODES
    phase_b = np.concatenate([[15], 15 + np.cumsum(advance_b)]) % phases.CODES
    rows = []
    for index, (a, b) in enumerate(zip(phase_a, phase_b)):
        word_a = sum(bit << i for i, bit in enumerate(phases.word_for_phase(a)))
        word_b = sum(bit << i for i, bit in enumerate(phases.word_for_phase(b)))
        code = 0 if index == 0 else output[index - 1]
        rows.append(f"{1e-9 + 2e-9 * index:.6e} {word_a:04x} {word_b:04x} {code} 0")
    path.write_text("\n".join(rows) + "\n")
    return path


# LEVELS
@pytest.mark.parametrize("amplitude", [4.0, 8.0])
def test_tone_level_and_bin(amplitude):
    frequency, level = plot_spectrum.levels(sine(amplitude, 127))
    peak = np.argmax(level)
    assert frequency[peak] == pytest.approx(TONE_FREQUENCY)
    assert level[peak] == pytest.approx(20 * np.log10(amplitude / 31), abs=0.01)


def test_full_scale_sine_reads_zero():
    frequency, level = plot_spectrum.levels(sine(31.0, 1000))
    assert frequency[np.argmax(level)] == pytest.approx(1000 * 500e6 / RECORD)
    assert level.max() == pytest.approx(0.0, abs=0.01)


def test_frequency_axis_rises_from_bin_one():
    frequency, level = plot_spectrum.levels(sine(4.0, 127))
    assert frequency.size == level.size == RECORD // 2
    assert frequency[0] == pytest.approx(500e6 / RECORD)
    assert frequency[-1] == pytest.approx(250e6)


# SNR
def test_snr_counts_band_noise_only():
    codes = sine(4.0, 127) + sine(0.04, 300) + sine(0.4, 381) + sine(1.0, 2000)
    assert plot_spectrum.snr(codes) == pytest.approx(40.0, abs=1e-6)


# RECORDS
def test_record_skips_warm_up(tmp_path):
    expected = np.round(sine(4.0, 127)).astype(int)
    codes = plot_spectrum.tone_codes(tone_record(tmp_path / "tone_1dbfs.txt", expected))
    assert np.array_equal(codes, expected)


def test_code_column_disagreeing_fails(tmp_path):
    path = tone_record(tmp_path / "tone_1dbfs.txt", np.round(sine(4.0, 127)).astype(int))
    lines = path.read_text().splitlines()
    time, word_a, word_b, code, count = lines[WARM_UP + 100].split()
    lines[WARM_UP + 100] = f"{time} {word_a} {word_b} {int(code) + 1} {count}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        plot_spectrum.tone_codes(path)


def test_garbled_row_fails(tmp_path):
    path = tone_record(tmp_path / "tone_1dbfs.txt", np.round(sine(4.0, 127)).astype(int))
    lines = path.read_text().splitlines()
    lines[WARM_UP + 7] = lines[WARM_UP + 7].replace(" ", " zz", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        plot_spectrum.tone_codes(path)


def test_short_record_fails():
    with pytest.raises(model.ModelError):
        plot_spectrum.tone_codes(ROOT / "tests" / "cases" / "model_short.txt")


def test_missing_record_fails(tmp_path, monkeypatch):
    with pytest.raises(FileNotFoundError):
        plot_spectrum.tone_codes(tmp_path / "absent.txt")
    monkeypatch.setattr("sys.argv", ["plot_spectrum.py", str(tmp_path / "absent.txt"), str(tmp_path / "out.png")])
    with pytest.raises(SystemExit):
        plot_spectrum.main()
    assert not (tmp_path / "out.png").exists()
