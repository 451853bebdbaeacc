import pathlib

import numpy as np
import pytest

from traphos import phases, rawfile

import post_runner

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "overload_post.py"
STEPS = [0.0, 62e-9, 122e-9, 182e-9]
LEVELS = [-2.0, -0.8, 0.8, 2.0]
END = 242e-9


def ring_waves(time, frequency, vdd=1.2):
    """Loop node waveforms of a ring whose frequency follows the given array."""
    cycles = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    waves = []
    for k in range(phases.CODES):
        shifted = np.sin(2 * np.pi * cycles - np.pi * k / 16 + np.pi * k)
        waves.append(vdd / 2 * (1 + np.tanh(8 * shifted)))
    return waves


def piecewise(time, values, early=None):
    """Frequency per level, with an optional different value in the first 10 ns."""
    frequency = np.zeros_like(time)
    for step, value in zip(STEPS, values):
        frequency[time >= step] = value
        if early is not None and step > 0:
            frequency[(time >= step) & (time < step + 10e-9)] = early
    return frequency


def write_record(folder, ring_a, ring_b, levels=LEVELS, early_a=None, early_b=None):
    time = np.arange(0, END, 20e-12)
    vin = np.zeros_like(time)
    for step, level in zip(STEPS, levels):
        vin[time >= step] = level
    vectors = {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(inp)": 1.0 + vin / 2, "v(inn)": 1.0 - vin / 2}
    loops = {"a": ring_waves(time, piecewise(time, ring_a, early_a)), "b": ring_waves(time, piecewise(time, ring_b, early_b))}
    for ring, waves in loops.items():
        for name, wave in zip(phases.loop_names(f"p{ring}", f"n{ring}"), waves):
            vectors[f"v({name})"] = wave
    rawfile.write_raw(folder / "overload.raw", vectors)


def run_post(folder):
    result, figures = post_runner.run(POST, folder)
    return result.returncode, figures


def test_known_answer(tmp_path):
    # ring A starved at the negative levels, ring B at the positive ones
    write_record(tmp_path, [30e6, 25e6, 390e6, 410e6], [400e6, 380e6, 35e6, 28e6])
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["overload_fast_mhz"] == pytest.approx(410, rel=3e-3)
    assert figures["overload_starved_min_mhz"] == pytest.approx(25, rel=3e-3)
    assert figures["overload_starved_max_mhz"] == pytest.approx(35, rel=3e-3)


def test_worst_in_both_orders(tmp_path):
    write_record(tmp_path, [25e6, 30e6, 410e6, 390e6], [380e6, 400e6, 28e6, 35e6])
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["overload_fast_mhz"] == pytest.approx(410, rel=3e-3)
    assert figures["overload_starved_min_mhz"] == pytest.approx(25, rel=3e-3)
    assert figures["overload_starved_max_mhz"] == pytest.approx(35, rel=3e-3)


def test_swapped_rings_read_differently(tmp_path):
    # a ring that the positive input starves must not count as the fast one
    write_record(tmp_path, [400e6, 380e6, 35e6, 28e6], [30e6, 25e6, 390e6, 410e6])
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["overload_fast_mhz"] == pytest.approx(35, rel=3e-3)
    assert figures["overload_starved_max_mhz"] == pytest.approx(410, rel=3e-3)


def test_first_ten_ns_apart_from_settled(tmp_path):
    write_record(tmp_path, [30e6, 25e6, 390e6, 410e6], [400e6, 380e6, 35e6, 28e6], early_b=70e6)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["overload_starved_max_mhz"] == pytest.approx(35, rel=3e-3)
    assert figures["overload_starved_early_max_mhz"] == pytest.approx(70, rel=3e-2)


def test_wrong_input_level_fails(tmp_path):
    write_record(tmp_path, [30e6, 25e6, 390e6, 410e6], [400e6, 380e6, 35e6, 28e6], levels=[-2.0, -0.8, 0.4, 2.0])
    code, _ = run_post(tmp_path)
    assert code != 0


def test_missing_record_fails(tmp_path):
    code, _ = run_post(tmp_path)
    assert code != 0


def test_truncated_record_fails(tmp_path):
    write_record(tmp_path, [30e6, 25e6, 390e6, 410e6], [400e6, 380e6, 35e6, 28e6])
    record = tmp_path / "overload.raw"
    record.write_bytes(record.read_bytes()[:-1000])
    code, _ = run_post(tmp_path)
    assert code != 0
