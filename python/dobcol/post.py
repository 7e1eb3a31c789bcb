"""Figures of the column benches, read from the raw files their decks write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import events, raw, threshold, timing
from .dds import dds_error


class BenchError(RuntimeError):
    """A run that cannot give a figure."""


# realised photodiode steps that the rows name, in volts
LARGE_WINDOW = (0.140, 0.143)
SMALL_WINDOW = (0.057, 0.060)
# col_aps must stay above this for the follower sink to work
SINK_COMPLIANCE = 0.25
# a latch output may still move this long after its strobe or reset ends
LATCH_DELAY = 5e-9


def wave(plot, name):
    """A node voltage, saved either as v(name) or as a vector made with let."""
    for key in (f"v({name})", name):
        if key in plot:
            return plot[key]
    raise BenchError(f"the raw file has no vector for {name}")


def rising_edges(plot, name, vdd):
    return [instant for instant, direction in threshold.crossings(plot["time"], wave(plot, name), vdd / 2)
            if direction > 0]


def supply(plot):
    vdd = float(np.median(wave(plot, "vdd")))
    if vdd <= 0.5:
        raise BenchError(f"supply reads {vdd:.3g} V")
    return vdd


def level(plot, name, instant, vdd):
    value = events.sample(plot["time"], wave(plot, name), instant)
    bit = events.logic_level(value, vdd)
    if bit is None:
        raise BenchError(f"{name} sits at {value:.3f} V, between logic levels, at {instant * 1e6:.2f} us")
    return bit


def row_starts(plot, vdd, prefix=""):
    starts = rising_edges(plot, f"{prefix}rs", vdd)
    if not starts:
        raise BenchError(f"no active row found on {prefix}rs")
    return starts


def photodiode_steps(plot, starts, prefix=""):
    """pd at the first comparison instant of each frame, and its change from the frame before."""
    levels = [events.sample(plot["time"], wave(plot, f"{prefix}pd"), timing.at(start, timing.HIGH_STEP))
              for start in starts]
    return levels, [None] + [later - earlier for earlier, later in zip(levels, levels[1:])]


def window_of(step):
    """'large' or 'small' for a step magnitude inside one of the windows, else None."""
    for name, (low, high) in (("large", LARGE_WINDOW), ("small", SMALL_WINDOW)):
        if low <= step <= high:
            return name
    return None


def frame_of(starts, instant):
    return max(sum(1 for start in starts if start <= instant) - 1, 0)


def latch_glitches(plot, vdd, prefix=""):
    """Instants at which C+ or C- changed while its strobe was low and the latches out of reset.

    A change counts as the strobe's or the reset's when either was active within LATCH_DELAY of it,
    because a saved waveform can hold the gate's edge and the output's edge between the same two points.
    """
    time = plot["time"]
    reset = wave(plot, f"{prefix}latch_rst_n")
    found = []

    def extreme(values, instant, pick):
        window = (time >= instant - LATCH_DELAY) & (time <= instant + LATCH_DELAY)
        ends = [np.interp(instant - LATCH_DELAY, time, values), np.interp(instant + LATCH_DELAY, time, values)]
        return pick(ends + ([float(pick(values[window]))] if window.any() else []))

    for output, strobe in (("c_plus", "stb_p"), ("c_minus", "stb_m")):
        gate = wave(plot, f"{prefix}{strobe}")
        for instant, _ in threshold.crossings(time, wave(plot, f"{prefix}{output}"), vdd / 2):
            gate_open = extreme(gate, instant, max) > vdd / 2
            in_reset = extreme(reset, instant, min) < vdd / 2
            if not gate_open and not in_reset:
                found.append((instant, output))
    return sorted(found)


def blanked_events(plot, starts, blanked, vdd, prefix=""):
    """Instants inside the blanked frames at which the event output read other than 0."""
    if len(starts) <= blanked:
        raise BenchError(f"only {len(starts)} frames ran, {blanked} of them blanked")
    time, event = plot["time"], wave(plot, f"{prefix}event")
    window = (time >= starts[0]) & (time <= timing.at(starts[blanked], timing.HIGH_STEP))
    high = np.nonzero(window & (event > 0.3 * vdd))[0]
    return [float(time[index]) for index in high[:1]]


def latch_faults(plot, starts, blanked, vdd, prefix=""):
    """Frames spoiled by a latch that moved with its strobe closed, or by an event while blanked."""
    spoiled = {}
    for instant, output in latch_glitches(plot, vdd, prefix):
        frame = frame_of(starts, instant)
        spoiled.setdefault(frame, f"{prefix}{output} changed with its strobe low at {instant * 1e6:.3f} us")
    for instant in blanked_events(plot, starts, blanked, vdd, prefix):
        frame = frame_of(starts, instant)
        spoiled.setdefault(frame, f"{prefix}event read 1 at {instant * 1e6:.3f} us, inside a blanked frame")
    for frame, reason in sorted(spoiled.items()):
        print(f"frame {frame}: {reason}")
    return spoiled


def in_range(plot, start, prefix=""):
    """col_aps at both comparisons of a row, and whether both lie above the sink's compliance."""
    aps = [events.sample(plot["time"], wave(plot, f"{prefix}col_aps"), timing.at(start, clock))
           for clock in (timing.HIGH_STEP, timing.LOW_STEP)]
    return aps, min(aps) > SINK_COMPLIANCE


def read_change(plot, start, vdd, prefix=""):
    instant = timing.at(start, timing.EVENTS_READ)
    said = events.read_outputs(level(plot, f"{prefix}event", instant, vdd),
                               level(plot, f"{prefix}polarity", instant, vdd))
    latches = events.Decision(level(plot, f"{prefix}c_plus", instant, vdd),
                              level(plot, f"{prefix}c_minus", instant, vdd))
    return said, latches


def scene(plot, blanked):
    """Frames of the whole-column scene that the column decodes wrongly."""
    vdd = supply(plot)
    starts = row_starts(plot, vdd)
    if len(starts) <= blanked:
        raise BenchError(f"only {len(starts)} frames ran, {blanked} of them blanked")
    levels, steps = photodiode_steps(plot, starts)
    wrong = set(latch_faults(plot, starts, blanked, vdd))
    # the sequencer must keep both strobes low until the third frame
    for name in ("stb_p", "stb_m"):
        for edge in rising_edges(plot, name, vdd):
            frame = sum(1 for start in starts if start <= edge) - 1
            if frame < blanked:
                wrong.add(max(frame, 0))
                print(f"{name} strobed at {edge * 1e6:.2f} us, inside blanked frame {max(frame, 0)}")
    for frame, start in enumerate(starts):
        read_at = timing.at(start, timing.DDS_READ)
        if read_at > plot["time"][-1]:
            raise BenchError(f"frame {frame} ends before its DDS output is read")
        sampled = events.sample(plot["time"], wave(plot, "col_aps"), timing.at(start, timing.SAMPLE_END - 0.1))
        reset = events.sample(plot["time"], wave(plot, "col_aps"), read_at)
        output = events.sample(plot["time"], wave(plot, "dds_out"), read_at)
        reference = events.sample(plot["time"], wave(plot, "vref"), read_at)
        difference = reset - sampled
        note = ""
        if 0 <= difference <= 0.3:
            error = dds_error(output, reference, difference)
            note = f", DDS {output:.4f} V for {difference * 1e3:.1f} mV ({error * 100:+.2f}%)"
            if abs(error) > 0.1:
                wrong.add(frame)
        else:
            note = f", DDS {output:.4f} V for {difference * 1e3:.1f} mV (outside 0 to 0.3 V, not judged)"
        if frame < blanked:
            print(f"frame {frame}: pd {levels[frame]:.4f} V, blanked{note}")
            continue
        said, latches = read_change(plot, start, vdd)
        step = steps[frame]
        if abs(step) >= 0.14:
            wanted = events.expected_change(step)
        elif abs(step) <= 0.06:
            wanted = events.NO_CHANGE
        else:
            wanted = None
        if said != wanted:
            wrong.add(frame)
        print(f"frame {frame}: pd {levels[frame]:.4f} V, step {step * 1e3:+.1f} mV, expected "
              f"{wanted or 'a step outside both classes'}, read {said} (C+ {latches.plus} C- {latches.minus})"
              f"{note}")
    return len(wrong)


def steps_bench(plot, blanked, large, small):
    """Missed 140 mV steps, flagged 60 mV steps and the longest decision time of a 140 mV step."""
    vdd = supply(plot)
    starts = row_starts(plot, vdd)
    levels, steps = photodiode_steps(plot, starts)
    spoiled = latch_faults(plot, starts, blanked, vdd)
    missed = flagged = 0
    counted_large = counted_small = 0
    longest = 0.0
    for frame in range(blanked, len(starts)):
        start, step = starts[frame], steps[frame]
        if timing.at(start, timing.EVENTS_READ) > plot["time"][-1]:
            raise BenchError(f"frame {frame} ends before its events are read")
        said, latches = read_change(plot, start, vdd)
        window = window_of(abs(step))
        if window is None:
            raise BenchError(f"frame {frame}: step {step * 1e3:+.1f} mV lies in neither window "
                             "(140 to 143 mV or 57 to 60 mV)")
        if window == "large":
            counted_large += 1
            wanted = events.expected_change(step)
            if said != wanted or frame in spoiled:
                missed += 1
                print(f"frame {frame}: step {step * 1e3:+.1f} mV read {said}, expected {wanted}: missed")
                continue
            target = 1 if wanted == events.DARKER else 0
            for begin, end in ((timing.HIGH_STEP, timing.PLUS_STROBE_END),
                               (timing.LOW_STEP, timing.MINUS_STROBE_END)):
                settle = decision_time(plot, timing.at(start, begin), timing.at(start, end), target, vdd)
                longest = max(longest, settle)
                print(f"frame {frame}: step {step * 1e3:+.1f} mV read {said}, comparison from clock {begin} "
                      f"settled after {settle * 1e6:.3f} us")
        else:
            counted_small += 1
            wrong = said != events.NO_CHANGE or frame in spoiled
            flagged += wrong
            print(f"frame {frame}: step {step * 1e3:+.1f} mV read {said}{', flagged' if wrong else ''}")
    missed += sum(1 for frame in spoiled if frame < blanked)
    if (counted_large, counted_small) != (large, small):
        raise BenchError(f"ran {counted_large} large and {counted_small} small steps, "
                         f"the bench plans {large} and {small}")
    return missed, flagged, longest


def decision_time(plot, step_at, strobe_end, target, vdd):
    """Time from a vcomp step until the latch input reaches its correct level and stays there."""
    time = plot["time"]
    values = wave(plot, "cmp_out")
    window = (time >= step_at) & (time <= strobe_end)
    inside = np.concatenate(([step_at], time[window], [strobe_end]))
    levels = np.interp(inside, time, values)
    correct = levels > vdd / 2 if target else levels < vdd / 2
    if not correct[-1]:
        raise BenchError(f"latch input wrong at the strobe ending {strobe_end * 1e6:.3f} us")
    wrong = np.nonzero(~correct)[0]
    if len(wrong) == 0:
        return 0.0
    last = wrong[-1]
    crossing = threshold.crossings(inside[last:last + 2], levels[last:last + 2], vdd / 2)
    instant = crossing[0][0] if crossing else inside[last + 1]
    return instant - step_at


def static_bench(plot, blanked, pixels):
    """Events flagged by static pixels in their working range, and the stored level's change a frame."""
    vdd = supply(plot)
    total = judged = 0
    droops = []
    for pixel in pixels:
        prefix = f"{pixel}_"
        starts = row_starts(plot, vdd, prefix)
        if len(starts) < blanked + 2:
            raise BenchError(f"{pixel}: {len(starts)} frames ran, need {blanked + 2}")
        levels, steps = photodiode_steps(plot, starts, prefix)
        spoiled = latch_faults(plot, starts, blanked, vdd, prefix)
        total += sum(1 for frame in spoiled if frame < blanked)
        for frame in range(blanked, len(starts)):
            if timing.at(starts[frame], timing.EVENTS_READ) > plot["time"][-1]:
                raise BenchError(f"{pixel}: frame {frame} ends before its events are read")
            aps, working = in_range(plot, starts[frame], prefix)
            said, latches = read_change(plot, starts[frame], vdd, prefix)
            note = f"col_aps {aps[0]:.3f} V and {aps[1]:.3f} V"
            if not working:
                print(f"{pixel} frame {frame}: pd {levels[frame]:.4f} V, {note}, below the sink's compliance, "
                      f"not judged (read {said})")
                continue
            judged += 1
            wrong = said != events.NO_CHANGE or frame in spoiled
            total += wrong
            print(f"{pixel} frame {frame}: pd {levels[frame]:.4f} V, step {steps[frame] * 1e3:+.2f} mV, {note}, "
                  f"read {said}")
        stored = [events.sample(plot["time"], wave(plot, f"{prefix}vc"), timing.at(start, timing.HIGH_STEP - 1))
                  for start in starts[blanked:]]
        droop = max((later - earlier for earlier, later in zip(stored, stored[1:])), key=abs)
        droops.append(droop)
        print(f"{pixel}: vc moved {droop * 1e3:+.2f} mV between the same instants of consecutive frames")
    if judged == 0:
        raise BenchError("no compared frame had its pixel in the working range")
    return total, max(droops, key=abs)


# Mode-change bench: the sequencer blanks two frames after reset and two from the frame where a new
# exposure takes effect
MODES_BLANKED = 2
CHANGED = 3
DECODED = CHANGED + MODES_BLANKED
# the first strobe of a row closes on clock 14.5, so the latch reset must have ended by then
FIRST_STROBE = 14.5
# the case needs the lit pixel's level at the two exposures to differ by twice the 100 mV band
LEVEL_APART = 0.2
DECIDED = 0.14


def frame_start(active_start, active_row):
    return active_start - active_row * timing.ROW_S


def strobes_in(plot, vdd, begin, end):
    return [(name, edge) for name in ("stb_p", "stb_m") for edge in rising_edges(plot, name, vdd)
            if begin <= edge < end]


def latch_reset_pulses(plot, vdd, begin, end):
    """Falling edges of latch_rst_n between two instants."""
    time, reset = plot["time"], wave(plot, "latch_rst_n")
    low = reset < vdd / 2
    falls = np.nonzero(low[1:] & ~low[:-1])[0] + 1
    return [float(time[index]) for index in falls if begin <= time[index] < end]


def events_high(plot, vdd, begin, end):
    time, event = plot["time"], wave(plot, "event")
    high = np.nonzero((time >= begin) & (time < end) & (event > 0.3 * vdd))[0]
    return [float(time[index]) for index in high]


def decode(plot, start, step, vdd):
    said, latches = read_change(plot, start, vdd)
    if abs(step) >= DECIDED:
        wanted = events.expected_change(step)
    elif abs(step) <= 0.06:
        wanted = events.NO_CHANGE
    else:
        raise BenchError(f"a step of {step * 1e3:+.1f} mV lies in neither class")
    return said, wanted, latches


def modes(plot, active_row):
    """Frames that the column reads wrongly across one change of exposure.

    Frames 0 and 1 are blanked after reset and frame 2 carries an event. The new exposure takes effect at
    the start of frame 3, so frames 3 and 4 must show no event on the outputs once the latch reset of frame
    3's first row has ended, and frame 5 must decode the unchanged pixel as no change.
    """
    vdd = supply(plot)
    starts = row_starts(plot, vdd)
    if len(starts) <= DECODED:
        raise BenchError(f"only {len(starts)} frames ran, the bench decodes frame {DECODED}")
    if timing.at(starts[DECODED], timing.EVENTS_READ) > plot["time"][-1]:
        raise BenchError(f"frame {DECODED} ends before its events are read")
    levels, steps = photodiode_steps(plot, starts)
    # Frames start at row 0, and every row of frame 2 compares, not only the active one
    frames = [frame_start(start, active_row) for start in starts]
    wrong = set(latch_faults(plot, frames, MODES_BLANKED, vdd))

    apart = levels[CHANGED + 1] - levels[CHANGED - 1]
    print(f"pd at the old exposure {levels[CHANGED - 1]:.4f} V and at the new one {levels[CHANGED + 1]:.4f} V "
          f"({apart * 1e3:+.1f} mV)")
    if abs(apart) < LEVEL_APART:
        raise BenchError(f"the two exposures put pd only {abs(apart) * 1e3:.1f} mV apart, the case needs "
                         f"{LEVEL_APART * 1e3:.0f} mV")

    # the change: a latch reset in the first row of frame 3, then two frames with no strobe and no event
    first_strobe = frames[CHANGED] + FIRST_STROBE * timing.CLOCK_S
    pulses = latch_reset_pulses(plot, vdd, frames[CHANGED], first_strobe)
    if not pulses:
        wrong.add(CHANGED)
        print(f"frame {CHANGED}: no latch reset before the first strobe")
    time, reset = plot["time"], wave(plot, "latch_rst_n")
    after = np.nonzero((time >= (pulses[0] if pulses else frames[CHANGED])) & (reset > vdd / 2))[0]
    cleared = float(time[after[0]]) + 1e-8 if len(after) else frames[CHANGED]
    for frame in (CHANGED, CHANGED + 1):
        begin = cleared if frame == CHANGED else frames[frame]
        strobed = strobes_in(plot, vdd, begin, frames[frame + 1])
        high = events_high(plot, vdd, begin, frames[frame + 1])
        for name, edge in strobed[:1]:
            wrong.add(frame)
            print(f"frame {frame}: {name} strobed at {edge * 1e6:.2f} us in a blanked frame")
        if high:
            wrong.add(frame)
            print(f"frame {frame}: event read 1 from {high[0] * 1e6:.2f} us in a blanked frame")
        if not strobed and not high:
            print(f"frame {frame}: pd {levels[frame]:.4f} V, blanked, no strobe and no event")

    for frame in (CHANGED - 1, DECODED):
        said, wanted, latches = decode(plot, starts[frame], steps[frame], vdd)
        if frame == CHANGED - 1 and wanted == events.NO_CHANGE:
            raise BenchError(f"frame {frame} must carry an event before the change, its step is "
                             f"{steps[frame] * 1e3:+.1f} mV")
        if said != wanted:
            wrong.add(frame)
        print(f"frame {frame}: pd {levels[frame]:.4f} V, step {steps[frame] * 1e3:+.1f} mV, expected {wanted}, "
              f"read {said} (C+ {latches.plus} C- {latches.minus})")
    return len(wrong)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["scene", "steps", "static", "modes"])
    parser.add_argument("--raw", help="raw file (default: BENCH.raw in $SIGNOFF_DIR or here)")
    parser.add_argument("--blanked", type=int, default=2)
    parser.add_argument("--cases", default="5,4", help="planned 140 mV and 60 mV steps (steps bench)")
    parser.add_argument("--pixels", default="dark,mid", help="static pixels (static bench)")
    parser.add_argument("--active-row", type=int, default=0, help="row of the active pixel (mode-change bench)")
    options = parser.parse_args(arguments)
    path = Path(options.raw or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{options.bench}.raw")
    try:
        plot = raw.transient(path)
        if options.bench == "scene":
            print(f"errors = {scene(plot, options.blanked)}")
        elif options.bench == "steps":
            large, small = (int(count) for count in options.cases.split(","))
            missed, flagged, longest = steps_bench(plot, options.blanked, large, small)
            print(f"missed_140 = {missed}")
            print(f"flagged_60 = {flagged}")
            print(f"compare_us = {longest * 1e6:.4f}")
        elif options.bench == "modes":
            print(f"errors = {modes(plot, options.active_row)}")
        else:
            count, droop = static_bench(plot, options.blanked, options.pixels.split(","))
            print(f"events = {count}")
            print(f"droop_mv = {droop * 1e3:.3f}")
    except (raw.RawError, BenchError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
