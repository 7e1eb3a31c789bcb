"""Steps bench: photodiode steps set to the specification's sizes by calibrated photocurrents."""

import sys

import numpy as np

from . import post, simulate, timing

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


def target_drops(plan=PLAN, base=BASE_DROP):
    """Drop of each frame's pd level below the dark level, frames 0 to len(plan) + 1."""
    drops = [base, base]
    for step in plan:
        drops.append(drops[-1] + step)
    if min(drops) <= 0:
        raise ValueError("a planned level lies above the dark level")
    return np.array(drops)


def first_guess(drops, frame=timing.FRAME_S):
    return drops * CAPACITANCE_GUESS / frame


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


def main():
    try:
        header, netlist, folder = simulate.environment_paths()
        body = simulate.body("benches/steps.sp")
        drops = target_drops()
        lights = first_guess(drops)
        for attempt in range(1, CALIBRATIONS + 1):
            parameters = {f"light{frame}": light for frame, light in enumerate(lights)}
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
    except (simulate.SimulationError, post.BenchError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"missed_140 = {missed}")
    print(f"flagged_60 = {flagged}")
    print(f"compare_us = {longest * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
