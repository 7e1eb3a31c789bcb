import numpy as np
import pytest

from dobcol import threshold


def test_crossings_of_a_ramp():
    time = np.linspace(0, 1e-3, 1001)
    values = np.where(time < 0.5e-3, time * 3600, 1.8 - (time - 0.5e-3) * 3600)
    found = threshold.crossings(time, values, 0.9)
    assert [direction for _, direction in found] == [1, -1]
    assert found[0][0] == pytest.approx(0.25e-3, rel=1e-6)
    assert found[1][0] == pytest.approx(0.75e-3, rel=1e-6)


def test_flip_offset_known():
    time = np.linspace(0, 100e-6, 2001)
    vcomp = 0.3 - 0.2 + 4000 * time
    comparator = np.where(vcomp > 0.3 - 0.07, 1.8, 0.0)
    offset = threshold.flip_offset(time, comparator, vcomp, 0.3, 1.8, 0, 100e-6)
    assert offset == pytest.approx(-0.07, abs=0.3e-3)


def test_flip_offset_needs_one_flip():
    time = np.linspace(0, 1, 101)
    with pytest.raises(ValueError, match="found 0"):
        threshold.flip_offset(time, np.zeros(101), time, 0.0, 1.8, 0, 1)


# Flip offsets follow v(s) = -a s + c, with a = 0.74 and an offset c = 2 mV; the threshold offset is 74 mV.
SLOPE, OFFSET, STEP = 0.74, 0.002, 0.074


def flip(step):
    return -SLOPE * step + OFFSET


@pytest.mark.parametrize("order", [(0.1, -0.1), (-0.1, 0.1), (0.08, -0.12)])
def test_interpolated_thresholds(order):
    steps = list(order)
    darker, brighter = threshold.interpolate_thresholds(steps, [flip(step) for step in steps], STEP)
    assert darker == pytest.approx((STEP + OFFSET) / SLOPE)
    assert brighter == pytest.approx((STEP - OFFSET) / SLOPE)
    assert darker != pytest.approx(brighter)


def test_swapped_polarity_is_refused():
    steps = [0.1, -0.1]
    with pytest.raises(ValueError, match="polarity"):
        threshold.interpolate_thresholds(steps, [-flip(step) for step in steps], STEP)
