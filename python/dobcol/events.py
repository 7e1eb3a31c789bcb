"""Decoding of the two comparator latches into event and polarity."""

from dataclasses import dataclass

import numpy as np

NO_CHANGE = "none"
BRIGHTER = "brighter"
DARKER = "darker"
INVALID = "invalid"


@dataclass(frozen=True)
class Decision:
    plus: int
    minus: int

    @property
    def change(self):
        """What the latch pair says happened at the pixel.

        C+ is the comparison with the threshold stepped up, C- with it stepped down. A latch holds 1 when
        vc ends above its trip point, so a darker pixel reads 1 1, a brighter one 0 0 and an unchanged one
        1 0. The pair 0 1 cannot come from a working comparator.
        """
        if self.plus and self.minus:
            return DARKER
        if not self.plus and not self.minus:
            return BRIGHTER
        if self.plus and not self.minus:
            return NO_CHANGE
        return INVALID

    @property
    def event(self):
        return int(self.plus == self.minus)

    @property
    def polarity(self):
        return int(not (self.plus and self.minus))


def logic_level(value, vdd):
    """A logic level read from a node voltage; None between 30% and 70% of the supply."""
    if vdd <= 0:
        raise ValueError("supply must be positive")
    if value >= 0.7 * vdd:
        return 1
    if value <= 0.3 * vdd:
        return 0
    return None


def sample(time, values, instant):
    """A waveform's value at one instant, by linear interpolation."""
    time = np.asarray(time)
    if instant < time[0] or instant > time[-1]:
        raise ValueError(f"instant {instant:.6g} s lies outside the run (0 to {time[-1]:.6g} s)")
    return float(np.interp(instant, time, values))


def expected_change(step_v, band_v=0.1):
    """The change a pixel must report for a photodiode step measured at pd (positive is darker)."""
    if step_v >= band_v:
        return DARKER
    if step_v <= -band_v:
        return BRIGHTER
    return NO_CHANGE


def read_outputs(event_level, polarity_level):
    """What the event and polarity outputs of the column say."""
    if event_level is None or polarity_level is None:
        return INVALID
    if not event_level:
        return NO_CHANGE
    return BRIGHTER if polarity_level else DARKER
