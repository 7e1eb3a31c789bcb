"""Steps bench: photodiode steps set to the specification's sizes by calibrated photocurrents."""

import sys

import numpy as np

from . import events, post, simulate, timing

# Planned steps as changes of the drop below the dark level, in volts (positive is more light, so
# brighter). Frame 1 is the reference and frames 2 to 11 are judged. The first signal level sits
# BASE_DROP below the dark level, and a 60 mV step back from a 140 mV one reaches the second, 83 mV
# further down.
LARGE = 0.1415
SMALL = 0.0585
PLAN = [LARGE, -LARGE, SMALL, -SMALL, LARGE, -SMALL, LARGE, -LARGE, SMALL, -SMALL]
BASE_DROP = 0.05
FRAMES = len(PLAN) + 2
CALIBRATIONS = 3

# first guess of the photodiode capacitance, refined from the first run
CAPACITANCE_GUESS = 22e-15

# The photodiode goes on integrating through its own row, from the high step to each strobe and to the
# end of the auto-zero, which stores the reference for the next frame.
STORED_CLOCKS = timing.ZERO_END - timing.HIGH_STEP
BRIGHT_CLOCKS = STORED_CLOCKS - (timing.PLUS_STROBE_END - timing.HIGH_STEP)
DARK_CLOCKS = STORED_CLOCKS - (timing.MINUS_STROBE_END - timing.HIGH_STEP)


def target_drops(plan=PLAN, base=BASE_DROP):
    """Drop of each frame's pd level below the dark level, frames 0 to len(plan) + 1."""
    drops = [base, base]
    for step in plan:
        drops.append(drops[-1] + step)
    if min(drops) <= 0:
        raise ValueError("a planned level lies above the dark level")
    return np.array(drops)


def row_settings(environment=None):
    """Frame period and exposure (rows) that signoff sets for the run, as deck parameters."""
    return simulate.row_framing(environment)[2]


def exposure_rows(parameters):
    return parameters.get("exposure", parameters.get("frame_period", timing.FRAME_S) / timing.ROW_S)


def exposure_time(parameters):
    """Time over which the photocurrent fills the photodiode: the exposure, or the frame when it is longer."""
    frame = parameters.get("frame_period", timing.FRAME_S)
    if "exposure" not in parameters:
        return frame
    return min(parameters["exposure"] * timing.ROW_S, frame)


def first_guess(drops, exposed=timing.FRAME_S):
    return drops * CAPACITANCE_GUESS / exposed


def levels(plot, frames):
    """pd at the first comparison of each frame."""
    vdd = post.supply(plot)
    starts = post.row_starts(plot, vdd)
    if len(starts) < frames:
        raise post.BenchError(f"{len(starts)} frames ran, the bench plans {frames}")
    measured, _ = post.photodiode_steps(plot, starts[:frames])
    return np.array(measured)


def correct(lights, measured, drops):
    """Photocurrents that put every judged frame at its planned drop below the dark level.

    The level of a frame depends on its own photocurrent alone, because every frame starts from a hard
    reset. A straight line through the measured frames gives the dark level (its value at no light) and
    the slope, and each frame is then moved along the slope from its own measured point, which takes out
    the curvature of the junction capacitance near each planned level.
    """
    lights, measured = np.asarray(lights[1:], float), np.asarray(measured[1:], float)
    if len(set(np.round(lights, 18))) < 2:
        raise ValueError("need at least two different photocurrents to calibrate")
    slope, dark = np.polyfit(lights, measured, 1)
    if slope >= 0:
        raise ValueError(f"pd rises with the photocurrent (slope {slope:.3g} V/A)")
    wanted = dark - np.asarray(drops[1:], float)
    corrected = lights + (wanted - measured) / slope
    if np.any(corrected < 0):
        raise ValueError("a planned level lies above the dark level at this corner")
    return np.concatenate(([corrected[0]], corrected)), dark


def realised_steps(measured):
    return [earlier - later for earlier, later in zip(measured[1:-1], measured[2:])]


def in_windows(steps, plan=PLAN):
    return all(post.window_of(abs(target)) == post.window_of(abs(step)) is not None
               for step, target in zip(steps, plan))


def formula_shifts(level, exposure):
    """Brighter and darker threshold shifts of the plan's formula, for a level below reset at the high step."""
    integrated = timing.ROW_CLOCKS * exposure - (timing.RESET_END - timing.HIGH_STEP)
    return level * BRIGHT_CLOCKS / integrated, level * DARK_CLOCKS / integrated


def deepest_pair(plan=PLAN, blanked=2):
    """The judged frames k and k + 1 that step away and back, around the deepest level.

    Frames k - 1 and k + 1 sit at the same planned level, so the mean of the two frames' shifts is that
    of a pixel at their mean level, which is where the formula applies.
    """
    drops = target_drops(plan)
    pairs = [frame for frame in range(blanked, len(plan) + 1)
             if np.isclose(plan[frame - blanked], -plan[frame - blanked + 1])]
    if not pairs:
        raise ValueError("the plan has no step that is undone by the next one")
    return max(pairs, key=lambda frame: drops[frame - 1] + 2 * drops[frame] + drops[frame + 1])


def integration_shifts(plot, exposure, blanked=2, plan=PLAN):
    """Threshold shifts measured at pd for every judged frame, and their mean over the deepest pair.

    A frame's shift on the brighter side is how far its stored frame fell from the high step to the end
    of its auto-zero, less how far the frame itself fell from the high step to the end of the plus strobe
    (the minus strobe for the darker side). A positive shift makes the pixel read darker. S is pd's level
    at the high step below its level one clock after the release.
    """
    time, pd = plot["time"], post.wave(plot, "pd")
    starts = post.row_starts(plot, post.supply(plot))
    if len(starts) < len(plan) + blanked:
        raise post.BenchError(f"{len(starts)} frames ran, the bench plans {len(plan) + blanked}")

    def at(frame, clocks):
        return events.sample(time, pd, timing.at(starts[frame], clocks))

    def below_reset(frame):
        release = starts[frame] - exposure * timing.ROW_S
        if release < 0:
            raise post.BenchError(f"frame {frame} has no release inside the run")
        return events.sample(time, pd, timing.at(release, timing.RESET_END + 1)) - at(frame, timing.HIGH_STEP)

    shifts, levels = {}, {}
    for frame in range(blanked - 1, len(plan) + blanked):
        levels[frame] = below_reset(frame)
    for frame in range(blanked, len(plan) + blanked):
        stored = at(frame - 1, timing.HIGH_STEP) - at(frame - 1, timing.ZERO_END)
        bright = stored - (at(frame, timing.HIGH_STEP) - at(frame, timing.PLUS_STROBE_END))
        dark = stored - (at(frame, timing.HIGH_STEP) - at(frame, timing.MINUS_STROBE_END))
        shifts[frame] = bright, dark
        print(f"frame {frame}: S {levels[frame] * 1e3:.1f} mV, stored frame's S {levels[frame - 1] * 1e3:.1f} mV, "
              f"shift {bright * 1e3:+.2f} mV brighter and {dark * 1e3:+.2f} mV darker")

    first = deepest_pair(plan, blanked)
    level = np.mean([levels[first - 1], levels[first], levels[first], levels[first + 1]])
    bright, dark = np.mean([shifts[first], shifts[first + 1]], axis=0)
    print(f"frames {first} and {first + 1}: mean S {level * 1e3:.1f} mV at an exposure of {exposure:g} rows")
    return bright, dark, formula_shifts(level, exposure)


def main():
    try:
        header, netlist, folder = simulate.environment_paths()
        body = simulate.body("benches/steps.sp")
        settings = row_settings()
        drops = target_drops()
        lights = first_guess(drops, exposure_time(settings))
        for attempt in range(1, CALIBRATIONS + 1):
            parameters = dict(settings)
            parameters.update({f"light{frame}": light for frame, light in enumerate(lights)})
            plot = simulate.run(f"steps{attempt}", body, parameters, header, netlist, folder)
            measured = levels(plot, FRAMES)
            steps = realised_steps(measured)
            print(f"run {attempt}: steps " + " ".join(f"{step * 1e3:+.2f}" for step in steps) + " mV")
            if attempt > 1 and in_windows(steps):
                break
            lights, dark = correct(lights, measured, drops)
            print(f"run {attempt}: dark level {dark:.4f} V at the first comparison")
        missed, flagged, longest = post.steps_bench(plot, 2, PLAN.count(LARGE) + PLAN.count(-LARGE),
                                                    PLAN.count(SMALL) + PLAN.count(-SMALL))
        shift_bright, shift_dark, (bright_formula, dark_formula) = integration_shifts(plot, exposure_rows(settings))
    except (simulate.SimulationError, post.BenchError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"missed_140 = {missed}")
    print(f"flagged_60 = {flagged}")
    print(f"compare_us = {longest * 1e6:.4f}")
    print(f"shift_bright_mv = {shift_bright * 1e3:.3f}")
    print(f"shift_bright_formula_mv = {bright_formula * 1e3:.3f}")
    print(f"shift_dark_mv = {shift_dark * 1e3:.3f}")
    print(f"shift_dark_formula_mv = {dark_formula * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
