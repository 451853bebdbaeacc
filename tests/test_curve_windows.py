import numpy as np
import pytest

from traphos import curves


# WINDOWS AND STAIRCASE

def test_windows_follow_each_segment():
    found = curves.windows([-0.4, 0.0, 2.0], first=20e-9, segment=[32e-9, 32e-9, 17e-9], settle=[16e-9, 16e-9, 9e-9])
    expected = [(36e-9, 52e-9), (68e-9, 84e-9), (93e-9, 101e-9)]
    assert np.allclose(found, expected, rtol=0, atol=1e-15)


def test_staircase_with_one_segment_a_level():
    points = curves.staircase([-0.4, 0.4], first=20e-9, segment=[30e-9, 10e-9])
    expected = [(0.0, -0.4), (50e-9, -0.4), (50.1e-9, 0.4), (60e-9, 0.4)]
    assert np.allclose(np.array(points), np.array(expected), rtol=0, atol=1e-15)


def test_default_windows_are_tune_timing():
    found = curves.windows([0.0, 0.1])
    first = curves.FIRST + curves.SEGMENT
    assert found[0] == pytest.approx((curves.FIRST + curves.SETTLE, first))
    assert found[1] == pytest.approx((first + curves.SETTLE, first + curves.SEGMENT))


@pytest.mark.parametrize("segment, settle", [([30e-9], 9e-9), ([30e-9, 8e-9], 9e-9), (30e-9, [9e-9]),
                                             ([30e-9, 17e-9], [9e-9, 17e-9])])
def test_bad_segments_fail(segment, settle):
    with pytest.raises(curves.CurveError):
        curves.windows([0.0, 0.1], segment=segment, settle=settle)
