import pathlib
import re

import numpy as np
import pytest

from traphos import rawfile

import post_runner
from test_startup_post import PERIOD, add_loops

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "startup_ramp_post.py"
ENABLE = 151e-9
STOP = ENABLE + 30e-9


def write_ramp(folder, delay_a, delay_b, tau_a=20e-9, tau_b=25e-9, pulses=((ENABLE, STOP),)):
    """The supply ramp record: supplies up at 1 ns, starve currents settling from a half
    with the given time constants, a clock kick of 3% after the clock starts, EN high in
    each pulse."""
    time = np.arange(0, STOP, 10e-12)
    up = np.clip(time / 1e-9, 0, 1)
    enable = np.zeros_like(time)
    for rise, fall in pulses:
        enable[(time > rise) & (time < fall)] = 1.2
    kick = np.where((time > ENABLE - 4e-9) & (np.floor(time / 1e-9) % 2 == 0), 0.03, -0.03)
    kick[time <= ENABLE - 4e-9] = 0
    after = np.clip(time - 1e-9, 0, None)
    vectors = {
        "time": time,
        "v(vdd)": 1.2 * up,
        "v(vddh)": 3.3 * up,
        "v(en)": enable,
        "i(vstarve_a)": 85e-6 * up * (1 - 0.5 * np.exp(-after / tau_a) + kick),
        "i(vstarve_b)": 19e-6 * up * (1 - 0.5 * np.exp(-after / tau_b) + kick),
    }
    add_loops(vectors, time, *(None if delay is None else ENABLE + delay for delay in (delay_a, delay_b)))
    rawfile.write_raw(folder / "startup_ramp.raw", vectors)


def notes(result, pattern):
    return [float(value) for value in re.findall(pattern, result.stdout)]


def test_known_answer(tmp_path):
    write_ramp(tmp_path, 4e-9, 11e-9)
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    # the slower ring starts 11 ns after EN and is good one period later
    assert figures["fundamental_ns"] == pytest.approx((11e-9 + PERIOD) * 1e9, abs=0.4)
    assert notes(result, r"EN rose (\d+) ns") == [150]
    # 2% of a half-height exponential is tau ln 25 after the supplies, lagged by the
    # half period of the running mean
    settled = notes(result, r"within 2% (\d+) ns")
    assert settled == pytest.approx([20 * np.log(25) + 1, 25 * np.log(25) + 1], abs=2)


@pytest.mark.parametrize("delays", [(4e-9, 12e-9), (12e-9, 4e-9)])
def test_slower_ring_in_either_order(tmp_path, delays):
    write_ramp(tmp_path, *delays)
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["fundamental_ns"] == pytest.approx((12e-9 + PERIOD) * 1e9, abs=0.4)


def test_slower_current_in_either_order(tmp_path):
    write_ramp(tmp_path, 4e-9, 5e-9, tau_a=25e-9, tau_b=20e-9)
    result, _ = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    settled = notes(result, r"within 2% (\d+) ns")
    assert settled == pytest.approx([25 * np.log(25) + 1, 20 * np.log(25) + 1], abs=2)


def test_dead_ring_reads_the_whole_window(tmp_path):
    write_ramp(tmp_path, 4e-9, None)
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["fundamental_ns"] == pytest.approx(30, abs=0.1)
    assert "supply ramp, ring B: not settled" in result.stdout


def test_current_still_moving_at_enable(tmp_path):
    write_ramp(tmp_path, 4e-9, 5e-9, tau_b=200e-9)
    result, _ = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert re.search(r"starve current B \([0-9.]+ uA\) not within 2% by EN", result.stdout)
    assert len(notes(result, r"within 2% (\d+) ns")) == 1


def test_missing_record_fails(tmp_path):
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode != 0
    assert "fundamental_ns" not in figures


def test_garbled_record_fails(tmp_path):
    write_ramp(tmp_path, 4e-9, 5e-9)
    path = tmp_path / "startup_ramp.raw"
    path.write_bytes(path.read_bytes()[:-100])
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode != 0
    assert "fundamental_ns" not in figures


def test_two_enable_rises_fail(tmp_path):
    write_ramp(tmp_path, 4e-9, 5e-9, pulses=((60e-9, 70e-9), (ENABLE, STOP)))
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode != 0
    assert "fundamental_ns" not in figures
