"""DDS bench: the DDS gain read from the active pixel, with photocurrents calibrated at the corner."""

import sys

import numpy as np

from . import dds, events, post, simulate, threshold, timing

# Planned differences at col_aps of reads 1 to 7, out of order so that a DDS that keeps part of the row
# before shows. Read 1 is dark. The top lands a little past 0.3 V so that the whole range is covered.
PLAN = [0.0, 0.15, 0.303, 0.05, 0.25, 0.10, 0.20]
ROWS = len(PLAN) + 1
TOLERANCE = 2e-3
# the dark read holds only the dark current and the reset kick
DARK_LIMIT = 0.01
CALIBRATIONS = 3

# first guess: photodiode capacitance, follower gain and the lit time of a read (clocks -0.5 to 36)
CAPACITANCE_GUESS = 25e-15
FOLLOWER_GAIN_GUESS = 0.84
LIT_TIME = 36.5 * timing.CLOCK_S


def first_guess(plan=PLAN):
    return [difference / FOLLOWER_GAIN_GUESS * CAPACITANCE_GUESS / LIT_TIME for difference in plan]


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
        body = simulate.body("benches/dds.sp")
        lights = first_guess()
        for attempt in range(1, CALIBRATIONS + 1):
            parameters = {f"light{row}": light for row, light in enumerate(lights, start=1)}
            plot = simulate.run(f"dds{attempt}", body, parameters, header, netlist, folder)
            found = reads(plot)
            measured = differences(found)
            print(f"run {attempt}: differences " + " ".join(f"{value * 1e3:.2f}" for value in measured) + " mV")
            if on_plan(measured):
                break
            if attempt == CALIBRATIONS:
                raise ValueError(f"the differences missed their plan after {CALIBRATIONS} runs")
            lights = correct(lights, measured)
        order = np.argsort(measured)
        ranked = [measured[index] for index in order]
        outputs = [found[index][2] for index in order]
        worst = dds.gain_error(ranked, outputs)
        zero = dds.zero_output(ranked, outputs)
    except (simulate.SimulationError, post.BenchError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for difference, output in zip(ranked, outputs):
        print(f"difference {difference * 1e3:7.2f} mV: dds_out {output:.4f} V")
    print(f"difference_min_v = {ranked[0]:.5f}")
    print(f"difference_max_v = {ranked[-1]:.5f}")
    print(f"dds_zero_v = {zero:.5f}")
    print(f"gain_error_pct = {worst * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
