import pathlib

import numpy as np
import pytest

from traphos import phases, rawfile

import post_runner
from test_overload_post import END, LEVELS, STEPS, piecewise, ring_waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "outside" / "candidates" / "rail" / "overload_post.py"


def write_record(folder, ring_a, ring_b, rail_a=0.62, rail_b=0.58, rails=True):
    time = np.arange(0, END, 20e-12)
    vin = np.zeros_like(time)
    for step, level in zip(STEPS, LEVELS):
        vin[time >= step] = level
    vectors = {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(inp)": 1.0 + vin / 2, "v(inn)": 1.0 - vin / 2}
    for ring, frequency, rail in (("a", ring_a, rail_a), ("b", ring_b, rail_b)):
        for name, wave in zip(phases.loop_names(f"p{ring}", f"n{ring}"), ring_waves(time, piecewise(time, frequency), rail)):
            vectors[f"v({name})"] = wave
        if rails:
            vectors[f"v(xring{ring}.rail)"] = np.full_like(time, rail)
    rawfile.write_raw(folder / "overload.raw", vectors)


def test_rings_read_at_half_their_rail(tmp_path):
    # a node that swings to 0.6 V never crosses half of VDD
    write_record(tmp_path, [30e6, 25e6, 390e6, 410e6], [400e6, 380e6, 35e6, 28e6])
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["overload_fast_mhz"] == pytest.approx(410, rel=3e-3)
    assert figures["overload_starved_min_mhz"] == pytest.approx(25, rel=3e-3)
    assert figures["overload_starved_max_mhz"] == pytest.approx(35, rel=3e-3)
    assert figures["starved_rail_min_v"] == pytest.approx(0.58, abs=1e-4)


def test_worst_in_both_orders(tmp_path):
    write_record(tmp_path, [25e6, 30e6, 410e6, 390e6], [380e6, 400e6, 28e6, 35e6], rail_a=0.58, rail_b=0.62)
    result, figures = post_runner.run(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["overload_fast_mhz"] == pytest.approx(410, rel=3e-3)
    assert figures["overload_starved_min_mhz"] == pytest.approx(25, rel=3e-3)
    assert figures["overload_starved_max_mhz"] == pytest.approx(35, rel=3e-3)
    assert figures["starved_rail_min_v"] == pytest.approx(0.58, abs=1e-4)


def test_missing_rail_fails(tmp_path):
    write_record(tmp_path, [30e6, 25e6, 390e6, 410e6], [400e6, 380e6, 35e6, 28e6], rails=False)
    result, _ = post_runner.run(POST, tmp_path)
    assert result.returncode != 0


def test_missing_record_fails(tmp_path):
    result, _ = post_runner.run(POST, tmp_path)
    assert result.returncode != 0
