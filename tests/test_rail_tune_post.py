import pathlib

import numpy as np
import pytest

from traphos import curves, phases, rawfile

import post_runner

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "outside" / "candidates" / "rail" / "tune_post.py"
LEVELS = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
STEP = 10e-12


def ring_waves(time, frequency, rail):
    """Loop node waveforms of a ring that swings from 0 to its rail."""
    cycles = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    return [rail / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * cycles - np.pi * k / 16 + np.pi * k)))
            for k in range(phases.CODES)]


def write_record(folder, slope_a=250e6, slope_b=-250e6, rail_a=0.6, rail_b=0.6, drop=()):
    time = np.arange(0, curves.FIRST + curves.SEGMENT * len(LEVELS), STEP)
    vin = np.full_like(time, LEVELS[0])
    for k, level in enumerate(LEVELS):
        vin[time >= curves.FIRST + curves.SEGMENT * k] = level
    vectors = {"time": time, "v(inp)": 1.0 + vin / 2, "v(inn)": 1.0 - vin / 2,
               "v(xringa.rail)": np.full_like(time, rail_a), "v(xringb.rail)": np.full_like(time, rail_b)}
    for ring, slope, rail in (("a", slope_a, rail_a), ("b", slope_b, rail_b)):
        waves = ring_waves(time, 200e6 + slope * vin, rail)
        for name, wave in zip(phases.loop_names(f"p{ring}", f"n{ring}"), waves):
            vectors[f"v({name})"] = wave
    for name in drop:
        del vectors[name]
    rawfile.write_raw(folder / "tune.raw", vectors)


# KNOWN ANSWERS
def test_linear_rings_on_a_low_rail(tmp_path):
    # 500 MHz/V of difference is 32 codes/V at 500 MS/s, and a 0.6 V swing never crosses VDD/2
    write_record(tmp_path)
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_codes_per_v"] == pytest.approx(32.0, rel=2e-3)
    assert figures["fmin_mhz"] == pytest.approx(100.0, rel=2e-3)
    assert figures["fmax_mhz"] == pytest.approx(300.0, rel=2e-3)
    assert figures["linearity_pct"] < 0.1
    assert figures["rail_min_v"] == pytest.approx(0.6)


def test_swapped_rings_give_negative_gain(tmp_path):
    write_record(tmp_path, slope_a=-250e6, slope_b=250e6)
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_codes_per_v"] == pytest.approx(-32.0, rel=2e-3)


@pytest.mark.parametrize("rail_a, rail_b", [(0.5, 0.7), (0.7, 0.5)])
def test_lowest_rail_either_ring(tmp_path, rail_a, rail_b):
    write_record(tmp_path, rail_a=rail_a, rail_b=rail_b)
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["rail_min_v"] == pytest.approx(0.5)
    assert figures["gain_codes_per_v"] == pytest.approx(32.0, rel=2e-3)


# BAD INPUT
def test_missing_rail_fails(tmp_path):
    write_record(tmp_path, drop=["v(xringb.rail)"])
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode != 0
    assert "gain_codes_per_v" not in figures


def test_missing_record_fails(tmp_path):
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode != 0
    assert not figures


def test_garbled_record_fails(tmp_path):
    (tmp_path / "tune.raw").write_bytes(b"Title: tune\nNo. Variables: x\n")
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode != 0
    assert not figures
