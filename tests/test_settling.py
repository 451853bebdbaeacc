import numpy as np
import pytest

from traphos import settling


def exponential(tau, time):
    return 10.0 * (1 - 0.5 * np.exp(-time / tau))


def test_exponential_known_answer():
    time = np.linspace(0, 1e-6, 20001)
    taken = settling.settling_time(time, exponential(100e-9, time), 0.0, 1e-6, 10.0)
    assert taken == pytest.approx(100e-9 * np.log(25), abs=0.1e-9)


def test_time_counts_from_start():
    time = np.linspace(0, 1e-6, 20001)
    wave = exponential(100e-9, np.clip(time - 200e-9, 0, None))
    taken = settling.settling_time(time, wave, 200e-9, 1e-6, 10.0)
    assert taken == pytest.approx(100e-9 * np.log(25), abs=0.1e-9)


def test_falling_approach_reads_the_same():
    time = np.linspace(0, 1e-6, 20001)
    wave = 10.0 * (1 + 0.5 * np.exp(-time / 100e-9))
    assert settling.settling_time(time, wave, 0.0, 1e-6, 10.0) == pytest.approx(100e-9 * np.log(25), abs=0.1e-9)


def test_tolerance_is_a_fraction():
    time = np.linspace(0, 1e-6, 20001)
    taken = settling.settling_time(time, exponential(100e-9, time), 0.0, 1e-6, 10.0, tolerance=0.01)
    assert taken == pytest.approx(100e-9 * np.log(50), abs=0.1e-9)


def test_outside_at_stop_is_none():
    time = np.linspace(0, 100e-9, 1001)
    assert settling.settling_time(time, exponential(100e-9, time), 0.0, 100e-9, 10.0) is None


def test_never_outside_is_zero():
    time = np.linspace(0, 100e-9, 1001)
    assert settling.settling_time(time, np.full_like(time, 10.1), 0.0, 100e-9, 10.0) == 0.0


@pytest.mark.parametrize("reference, start, stop", [(0.0, 0.0, 100e-9), (10.0, 200e-9, 300e-9)])
def test_bad_reference_or_window_fails(reference, start, stop):
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        settling.settling_time(time, np.full_like(time, 10.0), start, stop, reference)


def test_non_finite_wave_fails():
    time = np.linspace(0, 100e-9, 1001)
    wave = np.full_like(time, 10.0)
    wave[500] = np.nan
    with pytest.raises(ValueError):
        settling.settling_time(time, wave, 0.0, 100e-9, 10.0)


def test_running_mean_removes_a_ripple_of_its_window():
    time = np.linspace(0, 20e-9, 4001)
    ripple = 5.0 + np.where(np.floor(time / 1e-9) % 2 == 0, 1.0, -1.0)
    grid, mean = settling.running_mean(time, ripple, 2e-9)
    assert grid[0] == pytest.approx(2e-9, abs=0.05e-9)
    assert np.allclose(mean, 5.0, atol=0.03)


def test_running_mean_lags_a_step_by_half_its_window():
    time = np.linspace(0, 20e-9, 4001)
    step = np.where(time < 10e-9, 0.0, 1.0)
    grid, mean = settling.running_mean(time, step, 2e-9)
    assert np.interp(0.5, mean, grid) == pytest.approx(11e-9, abs=0.05e-9)


def test_running_mean_needs_a_whole_window():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        settling.running_mean(time, np.ones_like(time), 2e-9)
