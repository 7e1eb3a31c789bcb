"""Model of the change-detection pixel: division at vc, thresholds referred to pd, droop and noise.

Sections cited are those of "CMOS Camera With In-Pixel Temporal Change Detection and ADC" (IEEE Journal of
Solid-State Circuits, 2007).
"""

import math
from dataclasses import dataclass

from . import timing

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Pixel:
    """Parameters of one corner, from block runs at that corner (dobcol.model_bench)."""

    caps: float  # F, follower side of vc
    ccomp: float  # F, vcomp side of vc
    c_total: float  # F, everything on vc: both plates, M4's gate, the T-switch and wiring
    follower_gain: float  # pd to sf, large signal over 100 mV
    dvreject: float  # V, vcomp step either way
    injection: float  # V at vc, left by the auto-zero switch as az falls
    kick: float  # V at pd, from az rising while the loop holds vc
    droop: float  # V at vc over one frame, from leakage and what d's coupling leaves at the next precharge
    frame: float  # s
    slope: float  # V/s, fall of pd while it integrates the reference frame
    reset_noise: float  # V rms at pd, hard reset
    follower_noise: float  # V rms at sf, row selected
    autozero_noise: float  # V rms at vc, auto-zero loop closed
    level_noise: float  # V rms at vcomp, threshold switch on
    c_photodiode: float  # F, everything on pd in the comparison, follower selected
    c_pd_vcomp: float  # F, pd to vcomp
    c_pd_vc: float  # F, pd to vc


# Capacitive division at vc (section III, equations 6 to 8)

def vc_capacitance(caps, ccomp, gate_and_wiring):
    return caps + ccomp + gate_and_wiring


def signal_share(caps, c_total):
    """Share of a step at sf that reaches vc."""
    return caps / c_total


def threshold_share(ccomp, c_total):
    """Share of a step at vcomp that reaches vc."""
    return ccomp / c_total


def photodiode_to_vc(follower_gain, caps, c_total):
    """vc change for each volt at pd. The paper takes both plates equal and the rest of vc as nothing, so
    it has 0.74 / 2 (equation 9); here M4's gate and the switch take about a tenth of vc."""
    return follower_gain * signal_share(caps, c_total)


def threshold_step_share(follower_gain, caps, ccomp, c_total, c_pd_vcomp, c_pd_vc, c_photodiode):
    """Share of a step at vcomp that reaches vc, by Ccomp and through the photodiode.

    pd floats while the row compares, so a vcomp step moves it by C(pd, vcomp)/C(pd) of the step, and by
    C(pd, vc)/C(pd) of vc's own share. That move reaches vc through the follower and Caps like a signal.
    """
    direct = threshold_share(ccomp, c_total)
    photodiode = (c_pd_vcomp + c_pd_vc * direct) / c_photodiode
    return direct + photodiode_to_vc(follower_gain, caps, c_total) * photodiode


# Threshold referred to pd (section III, equations 10 and 11)

def offset_at_vc(injection, droop, kick, photodiode_share):
    """Where vc sits against its auto-zero level one frame later, for an unchanged pixel.

    The loop stores vc against pd as it is after az has risen, and az's kick into pd is gone by the next
    comparison, so it counts against the stored level. The comparator's own trip offset is left out: it is
    under 1 mV at col_cmp, and the first stage's gain of about 100 takes it below 10 uV at vc.
    """
    return injection + droop - photodiode_share * kick


def integration_time(frame, exposure=None):
    """Time over which a read's level falls, from its release (clock 43) to the first comparison (clock 4).

    exposure is in rows, and None is the whole frame.
    """
    span = frame if exposure is None else exposure * timing.ROW_S
    return span - (timing.RESET_END - timing.HIGH_STEP) * timing.CLOCK_S


def signal_slope(drop, frame, exposure=None):
    """Fall rate of pd for a level drop below its reset level at the first comparison."""
    return drop / integration_time(frame, exposure)


def integration_shift(slope, decided_at):
    """pd change between the frame's first comparison instant (clock 4), where the steps are measured, and
    the instant that decides, less the same change of the stored frame up to its auto-zero (clock 37).
    The photodiode keeps integrating through the row, so a comparison that closes earlier sees more of
    the stored frame's fall."""
    return slope * (timing.ZERO_END - decided_at) * timing.CLOCK_S


def referred_thresholds(pixel):
    """(darker, brighter) steps at pd, in volts, that just flip the comparator.

    A darker pixel ends higher, so vc rises by a*dpd. C- reads 1 once a*dpd - b*dVreject + offset > 0, and
    C+ reads 0 once a*dpd + b*dVreject + offset < 0, with a from pd and b from vcomp to vc, both paths. The
    offset is stored with vcomp at rest, so the coupling into pd takes no part in it. A negative offset
    (charge taken from vc as az falls) therefore widens the darker side and narrows the brighter one, where
    the paper's equation 10 has one threshold for both. C- decides the darker side as its strobe closes at
    clock 29.5 and C+ the brighter side at 16.5, each with its own share of the integration.
    """
    a = photodiode_to_vc(pixel.follower_gain, pixel.caps, pixel.c_total)
    b = threshold_step_share(pixel.follower_gain, pixel.caps, pixel.ccomp, pixel.c_total, pixel.c_pd_vcomp,
                             pixel.c_pd_vc, pixel.c_photodiode)
    offset = offset_at_vc(pixel.injection, pixel.droop, pixel.kick, a)
    darker = (b * pixel.dvreject - offset) / a - integration_shift(pixel.slope, timing.MINUS_STROBE_END)
    brighter = (b * pixel.dvreject + offset) / a + integration_shift(pixel.slope, timing.PLUS_STROBE_END)
    return darker, brighter


# Retention

def leakage_current(droop, c_total, frame):
    """Net current into vc, from its droop over one frame."""
    return droop * c_total / frame


def droop_over(pixel, period):
    """vc droop over another frame period, the leakage taken as constant."""
    return pixel.droop * period / pixel.frame


def dark_current(dark_fall, c_photodiode, frame):
    return dark_fall * c_photodiode / frame


# Frame-to-frame noise at vc, shot noise excluded (section III, equations 15 to 17)

def kt_over_c(temperature_c, capacitance):
    """rms kT/C noise, for checking a .noise term against the capacitance that it charges."""
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


def reset_term(pixel):
    """Each compared frame starts from its own hard reset, so two independent samples."""
    return math.sqrt(2) * pixel.reset_noise * photodiode_to_vc(pixel.follower_gain, pixel.caps,
                                                               pixel.c_total)


def follower_term(pixel):
    """Follower noise, sampled at the store and again at the comparison."""
    return math.sqrt(2) * pixel.follower_noise * signal_share(pixel.caps, pixel.c_total)


def autozero_term(pixel):
    """Auto-zero kT/C with the loop's excess noise, stored once and compared against."""
    return pixel.autozero_noise


def level_term(pixel):
    """vcomp's noise at the store (rest level) and at the comparison (vcomp_hi or vcomp_lo). The paper counts
    three switchings of vcomp per computation (equation 15); one comparison sees two of them."""
    return math.sqrt(2) * pixel.level_noise * threshold_share(pixel.ccomp, pixel.c_total)


def frame_noise(pixel):
    """rms noise at vc between two frames (equations 16 and 17 without the shot-noise term)."""
    terms = [reset_term(pixel), follower_term(pixel), autozero_term(pixel), level_term(pixel)]
    return math.sqrt(sum(term ** 2 for term in terms))


def threshold_error(model, transistors):
    """Largest difference between the model's thresholds and the transistors', over both sides."""
    return max(abs(m - t) for m, t in zip(model, transistors))
