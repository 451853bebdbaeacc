import importlib.util
import pathlib

import numpy as np
import pytest

from traphos import power, rawfile

import post_runner

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "power_post.py"
SPEC = importlib.util.spec_from_file_location("power_post", POST)
POST_MODULE = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(POST_MODULE)
HOLDS, PERIODS = POST_MODULE.HOLDS, POST_MODULE.PERIODS

STEP = 10e-12
PERIOD = 2e-9
FIRST_RISE = 0.13e-9
VOLTS = {"vdd": 1.2, "vddh": 3.3, "vbias": 3.3}


def clock_wave(time, vdd=1.2):
    """70 ps edges crossing VDD/2 on grid points, rising at FIRST_RISE + k PERIOD."""
    phase = np.mod(time - FIRST_RISE + PERIOD / 4, PERIOD) - PERIOD / 4
    share = np.interp(phase, [-35e-12, 35e-12, PERIOD / 2 - 35e-12, PERIOD / 2 + 35e-12], [0, 1, 1, 0])
    return vdd * share


def true_window(start):
    first = FIRST_RISE + np.ceil((start - FIRST_RISE) / PERIOD - 1e-9) * PERIOD
    return first, first + PERIODS * PERIOD


def shaped(time, start):
    """1 on average over the hold's true window only: a ramp centred on it, and a
    ripple that cancels over whole clock periods."""
    first, last = true_window(start)
    return 1 + (time - 0.5 * (first + last)) / 20e-9 + 0.5 * np.sin(2 * np.pi * (time - FIRST_RISE) / PERIOD)


def record(currents, levels=None, end=None, shape=False, drop=(), extra=None):
    """Vectors of a power record. currents maps a source to its current drawn in each
    hold (A, positive when drawn from the source)."""
    end = HOLDS[-1][2] if end is None else end
    time = np.arange(0, round(end / STEP) + 1) * STEP
    levels = [level for level, _, _ in HOLDS] if levels is None else levels
    vin = np.zeros_like(time)
    vectors = {"time": time, "v(clk)": clock_wave(time)}
    for source, volts in VOLTS.items():
        vectors[f"v({source})"] = np.full_like(time, volts)
        vectors[f"i({source})"] = np.zeros_like(time)
    previous = 0.0
    for index, ((_, start, hold_end), level) in enumerate(zip(HOLDS, levels)):
        inside = (time >= previous) & (time < hold_end)
        vin[inside] = level
        profile = np.where(inside, shaped(time, start) if shape else 1.0, 0.0)
        for source, amounts in currents.items():
            vectors[f"i({source})"] -= amounts[index] * profile
        previous = hold_end
    vectors["v(inp)"] = 1.0 + vin / 2
    vectors["v(inn)"] = 1.0 - vin / 2
    vectors.update(extra or {})
    for name in drop:
        del vectors[name]
    return vectors


def run_post(folder, vectors=None):
    if vectors is not None:
        rawfile.write_raw(folder / "power.raw", vectors)
    return post_runner.run(POST, folder)


def expected_mw(currents, index):
    return 1e3 * sum(VOLTS[source] * amounts[index] for source, amounts in currents.items())


# KNOWN ANSWERS
def test_constant_currents_give_v_times_i(tmp_path):
    currents = {"vdd": [2e-3] * 3, "vddh": [0.1e-3] * 3, "vbias": [10e-6] * 3}
    result, figures = run_post(tmp_path, record(currents))
    assert result.returncode == 0, result.stderr
    assert figures["power_mw"] == pytest.approx(2.4 + 0.33 + 0.033, rel=1e-9)
    for text in ("-0.400 V", "+0.000 V", "+0.400 V"):
        assert f"note: power at {text} input: 2.7630 mW" in result.stdout


def test_only_the_bias_source_draws(tmp_path):
    currents = {"vbias": [10e-6] * 3}
    result, figures = run_post(tmp_path, record(currents))
    assert result.returncode == 0, result.stderr
    assert figures["power_mw"] == pytest.approx(0.033, rel=1e-9)


def test_drive_source_not_counted(tmp_path):
    currents = {"vdd": [1e-3] * 3}
    vectors = record(currents)
    vectors["v(vdrive)"] = np.full_like(vectors["time"], 1.2)
    vectors["i(vdrive)"] = np.full_like(vectors["time"], -5e-3)
    result, figures = run_post(tmp_path, vectors)
    assert result.returncode == 0, result.stderr
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-9)


def test_window_of_whole_periods_in_each_hold():
    currents = {"vdd": [1.0e-3, 2.0e-3, 1.5e-3], "vddh": [0.2e-3, 0.1e-3, 0.3e-3], "vbias": [10e-6] * 3}
    data = record(currents, shape=True)
    found = power.hold_powers(data, HOLDS, PERIODS)
    for index, (level, watts, window) in enumerate(found):
        assert level == HOLDS[index][0]
        assert window == pytest.approx(true_window(HOLDS[index][1]), abs=1e-15)
        assert watts * 1e3 == pytest.approx(expected_mw(currents, index), rel=1e-6)


@pytest.mark.parametrize("shift, periods", [(PERIOD, PERIODS), (-PERIOD, PERIODS), (0, 2 * PERIODS), (0, PERIODS // 2)])
def test_wrong_window_reads_otherwise(shift, periods):
    currents = {"vdd": [1e-3] * 3}
    data = record(currents, shape=True, end=HOLDS[-1][2] + 12e-9)
    holds = [(level, start + shift, end + 12e-9) for level, start, end in HOLDS]
    found = power.hold_powers(data, holds, periods, tolerance=1.0)
    assert abs(found[1][1] * 1e3 / 1.2 - 1) > 0.05


@pytest.mark.parametrize("scales", [(3, 2, 1), (1, 2, 3), (1, 3, 2)])
def test_largest_whichever_input(tmp_path, scales):
    currents = {"vdd": [scale * 1e-3 for scale in scales], "vbias": [10e-6] * 3}
    result, figures = run_post(tmp_path, record(currents, shape=True))
    assert result.returncode == 0, result.stderr
    assert figures["power_mw"] == pytest.approx(1.2 * max(scales) + 0.033, rel=1e-6)


def test_delivered_power_is_positive():
    data = record({"vddh": [1e-3] * 3})
    assert power.supply_power(data).max() == pytest.approx(3.3e-3)
    assert power.supply_power(data).min() >= 0


# FAILURES
def test_missing_file_fails(tmp_path):
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "power:" in result.stderr and not figures


def test_garbled_file_fails(tmp_path):
    (tmp_path / "power.raw").write_text("Title: power\nNo. Variables: 3\nBinary:\nxyz")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "power:" in result.stderr and not figures


def test_short_record_fails(tmp_path):
    result, figures = run_post(tmp_path, record({"vdd": [1e-3] * 3}, end=70e-9))
    assert result.returncode != 0
    assert "rising clock edges" in result.stderr and not figures


def test_window_past_the_hold_fails():
    data = record({"vdd": [1e-3] * 3})
    with pytest.raises(power.PowerError, match="after the hold ends"):
        power.hold_powers(data, [(0.0, 40e-9, 48e-9)], PERIODS)


@pytest.mark.parametrize("name", ["i(vbias)", "i(vddh)", "v(vdd)", "v(clk)", "v(inn)"])
def test_missing_vector_fails(tmp_path, name):
    result, figures = run_post(tmp_path, record({"vdd": [1e-3] * 3}, drop=[name]))
    assert result.returncode != 0
    assert "power:" in result.stderr and not figures


def test_swapped_input_fails(tmp_path):
    result, figures = run_post(tmp_path, record({"vdd": [1e-3] * 3}, levels=[0.4, 0.0, -0.4]))
    assert result.returncode != 0
    assert "input reads" in result.stderr and not figures
