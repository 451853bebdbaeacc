import pathlib
import re

import numpy as np
import pytest

from traphos import phases, rawfile

import post_runner
from test_phases import synthetic_ring

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "startup_post.py"
FREQUENCY = 250e6
PERIOD = 1 / FREQUENCY
RAMP_ENABLE = 151e-9
RAMP_STOP = RAMP_ENABLE + 30e-9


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


def write_ramp(folder, delay_a, delay_b, tau_a=20e-9, tau_b=25e-9, pulses=((RAMP_ENABLE, RAMP_STOP),)):
    """The supply ramp record: supplies up at 1 ns, starve currents settling from a half
    with the given time constants, a clock kick of 3% after the clock starts, EN high in
    each pulse."""
    time = np.arange(0, RAMP_STOP, 10e-12)
    up = np.clip(time / 1e-9, 0, 1)
    enable = np.zeros_like(time)
    for rise, fall in pulses:
        enable[(time > rise) & (time < fall)] = 1.2
    kick = np.where((time > RAMP_ENABLE - 4e-9) & (np.floor(time / 1e-9) % 2 == 0), 0.03, -0.03)
    kick[time <= RAMP_ENABLE - 4e-9] = 0
    after = np.clip(time - 1e-9, 0, None)
    vectors = {
        "time": time,
        "v(vdd)": 1.2 * up,
        "v(vddh)": 3.3 * up,
        "v(en)": enable,
        "i(vstarve_a)": 85e-6 * up * (1 - 0.5 * np.exp(-after / tau_a) + kick),
        "i(vstarve_b)": 19e-6 * up * (1 - 0.5 * np.exp(-after / tau_b) + kick),
    }
    start = lambda delay: None if delay is None else RAMP_ENABLE + delay  # noqa: E731
    add_loops(vectors, time, start(delay_a), start(delay_b))
    rawfile.write_raw(folder / "startup_ramp.raw", vectors)


def notes(result, pattern):
    return [float(value) for value in re.findall(pattern, result.stdout)]


def test_known_answer(tmp_path):
    write_first(tmp_path, 3e-9, 6e-9)
    write_ramp(tmp_path, 4e-9, 11e-9)
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    # the slowest ring starts 11 ns after EN and is good one period later
    assert figures["fundamental_ns"] == pytest.approx((11e-9 + PERIOD) * 1e9, abs=0.4)
    assert notes(result, r"EN rose (\d+) ns") == [150]
    # 2% of a half-height exponential is tau ln 25 after the supplies, lagged by the
    # half period of the running mean
    settled = notes(result, r"within 2% (\d+) ns")
    assert settled == pytest.approx([20 * np.log(25) + 1, 25 * np.log(25) + 1], abs=2)


@pytest.mark.parametrize("first, ramp", [((3e-9, 12e-9), (4e-9, 5e-9)), ((3e-9, 5e-9), (12e-9, 4e-9))])
def test_worst_case_in_either_run(tmp_path, first, ramp):
    write_first(tmp_path, *first)
    write_ramp(tmp_path, *ramp)
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["fundamental_ns"] == pytest.approx((12e-9 + PERIOD) * 1e9, abs=0.4)


def test_ring_dead_after_the_ramp_reads_the_whole_window(tmp_path):
    write_first(tmp_path, 3e-9, 6e-9)
    write_ramp(tmp_path, 4e-9, None)
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["fundamental_ns"] == pytest.approx(30, abs=0.1)
    assert "supply ramp, ring B: not settled" in result.stdout


def test_current_still_moving_at_enable(tmp_path):
    write_first(tmp_path, 3e-9, 6e-9)
    write_ramp(tmp_path, 4e-9, 5e-9, tau_b=200e-9)
    result, _ = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert re.search(r"starve current B \([0-9.]+ uA\) not within 2% by EN", result.stdout)
    assert len(notes(result, r"within 2% (\d+) ns")) == 1


def test_missing_ramp_record_fails(tmp_path):
    write_first(tmp_path, 3e-9, 6e-9)
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode != 0
    assert "fundamental_ns" not in figures


def test_garbled_ramp_record_fails(tmp_path):
    write_first(tmp_path, 3e-9, 6e-9)
    write_ramp(tmp_path, 4e-9, 5e-9)
    path = tmp_path / "startup_ramp.raw"
    path.write_bytes(path.read_bytes()[:-100])
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode != 0
    assert "fundamental_ns" not in figures


def test_two_enable_rises_in_the_ramp_run_fail(tmp_path):
    write_first(tmp_path, 3e-9, 6e-9)
    write_ramp(tmp_path, 4e-9, 5e-9, pulses=((60e-9, 70e-9), (RAMP_ENABLE, RAMP_STOP)))
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode != 0
    assert "fundamental_ns" not in figures
