"""A pixel whose photodiode falls at a steady rate from its release to its reset, with an exposure."""

import numpy as np

from dobcol import timing
from synthetic import VDD, Waves

ROW = timing.ROW_S
RESET_LEVEL = 1.75


def exposed_waves(levels, exposure, rows=20, first=30e-6):
    """Frames of `rows` rows, frame k at levels[k] below the reset level at its high step.

    Each frame's photodiode is released at clock 43 of the row slot `exposure` rows before its read and
    falls in a straight line until the reset at clock 39 of the read.
    """
    frame = rows * ROW
    waves = Waves(first + len(levels) * frame + ROW, step=10e-9)
    time = waves.time
    waves.constant("v(vdd)", VDD)
    waves.constant("v(rs)", 0.0)
    waves.constant("v(pd)", RESET_LEVEL)
    integrated = timing.ROW_CLOCKS * exposure - (timing.RESET_END - timing.HIGH_STEP)
    for index, level in enumerate(levels):
        start = first + index * frame
        waves.set("v(rs)", start, timing.at(start, timing.ROW_CLOCKS), VDD)
        release = timing.at(start - exposure * ROW, timing.RESET_END)
        slope = level / (integrated * timing.CLOCK_S)
        window = (time >= max(release, 0.0)) & (time < timing.at(start, timing.RESET_START))
        waves.vectors["v(pd)"][window] = RESET_LEVEL - slope * (time[window] - release)
    return waves.vectors
