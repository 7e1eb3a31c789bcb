"""Threshold search: the photodiode step at which a comparison flips at the threshold offset."""

import numpy as np


def crossings(time, values, level):
    """Times at which a waveform crosses a level, each with its direction (+1 up, -1 down)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    found = []
    for index in np.nonzero(np.signbit(values[:-1]) != np.signbit(values[1:]))[0]:
        first, second = values[index], values[index + 1]
        fraction = first / (first - second) if first != second else 0.0
        instant = time[index] + fraction * (time[index + 1] - time[index])
        found.append((float(instant), 1 if second > first else -1))
    return found


def flip_offset(time, comparator, vcomp, rest, vdd, start, stop):
    """vcomp offset from rest at the single flip of the comparator output between start and stop."""
    window = (np.asarray(time) >= start) & (np.asarray(time) <= stop)
    if window.sum() < 3:
        raise ValueError("the ramp window holds too few points")
    flips = crossings(np.asarray(time)[window], np.asarray(comparator)[window], vdd / 2)
    if len(flips) != 1:
        raise ValueError(f"expected one comparator flip in the ramp, found {len(flips)}")
    instant = flips[0][0]
    return float(np.interp(instant, time, vcomp)) - rest


def interpolate_thresholds(steps, offsets, threshold_offset):
    """Referred thresholds on the darker and brighter side, from two ramped comparisons.

    Each comparison of a photodiode step s flips where the vcomp offset reaches v(s), which is linear in s.
    The darker threshold is the step at which v(s) = -threshold_offset (the C- comparison), the brighter one
    the step at which v(s) = +threshold_offset (the C+ comparison), returned as a positive magnitude.
    """
    if len(steps) != 2 or len(offsets) != 2:
        raise ValueError("need exactly two ramped comparisons")
    (step_a, step_b), (offset_a, offset_b) = steps, offsets
    if step_a == step_b:
        raise ValueError("the two ramped steps are equal")
    slope = (offset_b - offset_a) / (step_b - step_a)
    if slope >= 0:
        raise ValueError(f"flip offset rises with the step (slope {slope:.3g}); polarity is wrong")
    darker = step_a + (-threshold_offset - offset_a) / slope
    brighter = step_a + (threshold_offset - offset_a) / slope
    return darker, -brighter
