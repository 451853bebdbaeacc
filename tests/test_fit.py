import numpy as np
import pytest

from traphos import fit

LEVELS = np.linspace(-0.4, 0.4, 9)


def test_middle_point_departure():
    # with symmetric levels the middle point has no leverage on the slope
    y = 2 * LEVELS
    y[4] += 0.1
    assert fit.linearity_pct(LEVELS, y) == pytest.approx(8 * 0.1 / 9 / 1.6 * 100, rel=1e-9)


def test_straight_line_is_zero():
    assert fit.linearity_pct(LEVELS, -3 * LEVELS + 1) == pytest.approx(0, abs=1e-9)


def test_slope():
    slope, intercept = fit.line(LEVELS, 32 * LEVELS - 0.5)
    assert slope == pytest.approx(32)
    assert intercept == pytest.approx(-0.5)


@pytest.mark.parametrize("values, expected", [([1, 3, 4], 1), ([1, 2, 4], 1), ([4, 2, 1], -2), ([1, 0.5, 3], -0.5)])
def test_min_rise_both_orders(values, expected):
    assert fit.min_rise(values) == pytest.approx(expected)


@pytest.mark.parametrize("x, y", [([0, 1], [0, 1]), ([1, 1, 1], [0, 1, 2]), ([0, 1, 2], [0, np.nan, 2])])
def test_bad_fits_fail(x, y):
    with pytest.raises(fit.FitError):
        fit.linearity_pct(x, y)
