"""DDS bench: the DDS gain read from the active pixel, with photocurrents calibrated at the corner."""

import sys
from dataclasses import dataclass

import numpy as np

from . import dds, events, post, simulate, threshold, timing

# Planned differences at col_aps of reads 1 to 7, out of order so that a DDS that keeps part of the row
# before shows. Read 1 is dark. The top lands a little past 0.3 V so that the whole range is covered.
# With an exposure the plan counts from the dark read, which carries the dark drop of the exposure.
PLAN = [0.0, 0.15, 0.303, 0.05, 0.25, 0.10, 0.20]
DARK = PLAN.index(0.0)
ROWS = len(PLAN) + 1
TOLERANCE = 2e-3
# the dark read holds only the dark current and the reset kick
DARK_LIMIT = 0.01
CALIBRATIONS = 3

# first guess: photodiode capacitance, follower gain and the lit time of a read (clocks -0.5 to 36)
CAPACITANCE_GUESS = 25e-15
FOLLOWER_GAIN_GUESS = 0.84
LIT_TIME = 36.5 * timing.CLOCK_S
# an exposed read is lit from its release to clock 36 of its read
LIGHT_OFF = 36

ONE_ROW_BODY = "benches/dds.sp"
EXPOSED_BODY = "benches/dds_exposed.sp"


@dataclass(frozen=True)
class Framing:
    """Frame period in seconds and exposure in rows of the exposed mode."""

    frame: float
    exposure: float

    @property
    def lit_time(self):
        return (self.exposure * timing.ROW_CLOCKS - (timing.RESET_END - LIGHT_OFF)) * timing.CLOCK_S

    @property
    def held(self):
        return self.exposure * timing.ROW_S < self.frame - 1e-9

    def parameters(self):
        return {"frame_period": self.frame, "exposure": self.exposure}


def framing(environment=None):
    """The frame and exposure of the row's at values, or None for the one-row mode.

    An exposure alone has no frame to sit in, because the one-row mode reads its pixel in every row.
    """
    frame, exposure, given = simulate.row_framing(environment)
    if not given:
        return None
    if "frame_period" not in given:
        raise ValueError("an exposure needs a frame period (frame_period)")
    return Framing(frame, int(round(exposure)) if "exposure" in given else exposure)


def first_guess(plan=PLAN, lit_time=LIT_TIME):
    return [difference / FOLLOWER_GAIN_GUESS * CAPACITANCE_GUESS / lit_time for difference in plan]


def reads(plot, rows=ROWS):
    """col_aps when s falls, col_aps at the read clock and dds_out there, for rows 1 to rows - 1.

    Row 0 settles the column and is not returned.
    """
    vdd = post.supply(plot)
    time = plot["time"]
    aps, output = post.wave(plot, "col_aps"), post.wave(plot, "dds_out")
    starts = post.row_starts(plot, vdd)
    if len(starts) < rows:
        raise post.BenchError(f"{len(starts)} rows ran, the bench reads {rows}")
    falls = [instant for instant, direction in threshold.crossings(time, post.wave(plot, "s"), vdd / 2)
             if direction < 0]
    found = []
    for row, start in enumerate(starts[1:rows], start=1):
        read_at = timing.at(start, timing.DDS_READ)
        if read_at > time[-1]:
            raise post.BenchError(f"the run ends before the read of row {row}")
        sampled_at = [instant for instant in falls if start < instant < read_at]
        if len(sampled_at) != 1:
            raise post.BenchError(f"s fell {len(sampled_at)} times in row {row}, not once")
        found.append((events.sample(time, aps, sampled_at[0]), events.sample(time, aps, read_at),
                      events.sample(time, output, read_at)))
    return found


def differences(found):
    return [reset - sampled for sampled, reset, _ in found]


def reference(plot, rows=ROWS):
    """vref at the read clock, averaged over rows 1 to rows - 1."""
    time, level = plot["time"], post.wave(plot, "vref")
    starts = post.row_starts(plot, post.supply(plot))[1:rows]
    return float(np.mean([events.sample(time, level, timing.at(start, timing.DDS_READ)) for start in starts]))


def check_hold(plot, framing, rows=ROWS):
    """That the pixel was held in reset between its reads and released an exposure before each of them.

    rst_n is read a clock either side of each release and at the DDS read, so a drive that ignored the
    exposure, or held the pixel across its own read, stops the bench.
    """
    vdd = post.supply(plot)
    starts = post.row_starts(plot, vdd)
    for row, start in enumerate(starts[1:rows], start=1):
        release = start - framing.exposure * timing.ROW_S + timing.RESET_END * timing.CLOCK_S
        wanted = [(release + timing.CLOCK_S, 1), (timing.at(start, timing.DDS_READ), 1)]
        if framing.held:
            wanted.append((release - timing.CLOCK_S, 0))
        for instant, bit in wanted:
            if post.level(plot, "rst_n", instant, vdd) != bit:
                state = "released" if bit == 0 else "held"
                raise post.BenchError(f"rst_n {state} at {instant * 1e6:.2f} us, row {row}, against an "
                                      f"exposure of {framing.exposure} rows")


def correct(lights, measured, plan=PLAN):
    """Photocurrents that move every lit read onto its planned difference.

    A parabola through all reads gives the slope at each read, and each lit read is moved along its own
    slope from its own point, which follows the junction capacitance as it changes with the level. The
    dark read stays dark.
    """
    lights, measured = np.asarray(lights, float), np.asarray(measured, float)
    if len(lights) != len(plan) or len(measured) != len(plan):
        raise ValueError("need one photocurrent and one difference for every planned read")
    if len(set(np.round(lights, 18))) < 3:
        raise ValueError("need at least three different photocurrents to calibrate")
    scale = lights.max()
    curve = np.polyfit(lights / scale, measured, 2)
    slopes = np.polyval(np.polyder(curve), lights / scale) / scale
    if np.any(slopes <= 0):
        raise ValueError(f"the difference falls with the photocurrent (slope {slopes.min():.3g} V/A)")
    corrected = lights + (np.asarray(plan, float) - measured) / slopes
    corrected[lights == 0] = 0.0
    if np.any(corrected < 0):
        raise ValueError("a planned difference lies below the dark read at this corner")
    return list(corrected)


def on_plan(measured, plan=PLAN, tolerance=TOLERANCE):
    """Whether every lit read lies within tolerance of its plan and the dark read near zero."""
    for difference, target in zip(measured, plan):
        limit = DARK_LIMIT if target == 0 else tolerance
        if abs(difference - target) > limit:
            return False
    return len(measured) == len(plan)


def main():
    try:
        header, netlist, folder = simulate.environment_paths()
        exposed = framing()
        if exposed:
            body = simulate.body(EXPOSED_BODY)
            lights = first_guess(lit_time=exposed.lit_time)
        else:
            body = simulate.body(ONE_ROW_BODY)
            lights = first_guess()
        for attempt in range(1, CALIBRATIONS + 1):
            parameters = {f"light{row}": light for row, light in enumerate(lights, start=1)}
            if exposed:
                parameters.update(exposed.parameters())
            plot = simulate.run(f"dds{attempt}", body, parameters, header, netlist, folder)
            if exposed:
                check_hold(plot, exposed)
            found = reads(plot)
            measured = differences(found)
            print(f"run {attempt}: differences " + " ".join(f"{value * 1e3:.2f}" for value in measured) + " mV")

            # an exposed plan counts from the dark read
            above = [value - measured[DARK] for value in measured] if exposed else measured
            if on_plan(above):
                break
            if attempt == CALIBRATIONS:
                raise ValueError(f"the differences missed their plan after {CALIBRATIONS} runs")
            lights = correct(lights, above)
        order = np.argsort(measured)
        ranked = [measured[index] for index in order]
        outputs = [found[index][2] for index in order]
        worst = dds.gain_error(ranked, outputs)
        zero = dds.zero_output(ranked, outputs)
        vref = reference(plot)
    except (simulate.SimulationError, post.BenchError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    dark_difference, dark_output = measured[DARK], found[DARK][2]
    for difference, output in zip(ranked, outputs):
        print(f"difference {difference * 1e3:7.2f} mV: dds_out {output:.4f} V")
    if exposed:
        print(f"exposure_rows = {exposed.exposure}")
        print(f"frame_s = {exposed.frame:.6g}")
    print(f"difference_min_v = {ranked[0]:.5f}")
    print(f"difference_max_v = {ranked[-1]:.5f}")
    print(f"dark_difference_mv = {dark_difference * 1e3:.3f}")
    print(f"vref_v = {vref:.5f}")
    print(f"dds_zero_v = {zero:.5f}")

    # the zero from the line through every read, and from the dark read less its own share
    print(f"zero_mv = {(zero - vref) * 1e3:.3f}")
    print(f"dark_zero_mv = {(dark_output - vref - dds.GAIN * dark_difference) * 1e3:.3f}")
    print(f"gain_error_pct = {worst * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
