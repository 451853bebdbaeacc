import pathlib

import numpy as np
import pytest

from traphos import phases, rawfile

import post_runner
from test_phases import synthetic_ring

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "startup_post.py"
FREQUENCY = 250e6
PERIOD = 1 / FREQUENCY


def late_ring(time, start):
    """Loop nodes of a ring held stuck until start and running in its fundamental mode after."""
    running = synthetic_ring(FREQUENCY, time)
    if start is None:
        start = time[-1] + 1
    return [np.where(time < start, np.full_like(time, 1.2 * ((k % 16) % 2)), wave) for k, wave in enumerate(running)]


def add_loops(vectors, time, start_a, start_b):
    for ring, start in (("a", start_a), ("b", start_b)):
        for name, wave in zip(phases.loop_names(f"p{ring}", f"n{ring}"), late_ring(time, start)):
            vectors[f"v({name})"] = wave


def write_first(folder, delay_a, delay_b):
    """The stuck-state and enable-low pulse record, each ring starting its delay after EN."""
    time = np.arange(0, 80e-9, 5e-12)
    enable = np.where((time > 10e-9) & (time < 40e-9) | (time > 50e-9), 1.2, 0.0)
    vectors = {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(en)": enable}
    # EN low from 40 ns presets both rings, and each runs again its delay after 50 ns
    starts = {}
    for ring, delay in (("a", delay_a), ("b", delay_b)):
        starts[ring] = None if delay is None else 10e-9 + delay
    add_loops(vectors, time, starts["a"], starts["b"])
    for ring, delay in (("a", delay_a), ("b", delay_b)):
        if delay is None:
            continue
        second = late_ring(time, 50e-9 + delay)
        for name, wave in zip(phases.loop_names(f"p{ring}", f"n{ring}"), second):
            vectors[f"v({name})"] = np.where(time > 40.5e-9, wave, vectors[f"v({name})"])
    rawfile.write_raw(folder / "startup.raw", vectors)


def test_known_answer(tmp_path):
    write_first(tmp_path, 3e-9, 6e-9)
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    # the slower ring starts 6 ns after EN and is good one period later
    assert figures["fundamental_ns"] == pytest.approx((6e-9 + PERIOD) * 1e9, abs=0.4)


@pytest.mark.parametrize("delays", [(3e-9, 9e-9), (9e-9, 3e-9)])
def test_slower_ring_in_either_order(tmp_path, delays):
    write_first(tmp_path, *delays)
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["fundamental_ns"] == pytest.approx((9e-9 + PERIOD) * 1e9, abs=0.4)


def test_dead_ring_reads_the_whole_window(tmp_path):
    write_first(tmp_path, 3e-9, None)
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["fundamental_ns"] == pytest.approx(30, abs=0.1)


def test_missing_record_fails(tmp_path):
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode != 0
    assert "fundamental_ns" not in figures
