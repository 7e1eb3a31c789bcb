"""Threshold bench: the thresholds that the column applies, found with real comparisons at the row timing."""

import sys
from dataclasses import dataclass

from . import events, post, simulate, threshold, timing

FRAMES = 4
CAPACITANCE_GUESS = 25e-15


@dataclass(frozen=True)
class Level:
    """A signal level of the reference frame, as a photocurrent drop below the dark level over one frame,
    and the side of the first compared step. Deep in the range the darker step comes first and near the
    dark level the brighter one, so that neither leaves the range."""

    name: str
    drop: float
    first: str


DEEP = Level("deep", 0.30, "darker")
NEAR = Level("near", 0.05, "brighter")
# First requests. The auto-zero leaves vc a few millivolts low, which moves both thresholds of the 100 mV
# band the same way, and the second level starts from the first's thresholds.
DEEP_START = (0.105, 0.093)
DEEP_SPREAD = 0.004
NEAR_SPREAD = 0.002
# The mismatch samples run at typical, where the thresholds lie within a few tenths of a millivolt of the
# nominal ones, so their searches start there and take a narrower first step, which saves a run a level.
SAMPLE_START = (0.104, 0.0925)
SAMPLE_SPREAD = 0.0015


class Comparisons:
    """Runs one darker and one brighter comparison a run, with photocurrents from the last run's slopes."""

    def __init__(self, body, header, netlist, folder, level=DEEP, frame=timing.FRAME_S, slopes=None):
        self.body, self.header, self.netlist, self.folder = body, header, netlist, folder
        self.level = level
        self.base = level.drop * CAPACITANCE_GUESS / frame
        # volts at pd for each ampere of photocurrent over a frame, on each side
        guess = frame / CAPACITANCE_GUESS
        self.slopes = dict(slopes) if slopes else {"darker": guess, "brighter": guess}
        self.runs = 0
        self.levels = []

    def lights(self, darker, brighter):
        """Photocurrents of frames 0 to 3. Darker is less light, so pd ends higher."""
        less, more = darker / self.slopes["darker"], brighter / self.slopes["brighter"]
        if self.level.first == "darker":
            second = self.base - less
            third = second + more
        else:
            second = self.base + more
            third = second - less
        if min(second, third) < 0:
            raise ValueError(f"a {darker * 1e3:.1f} mV darker step at the {self.level.name} level needs a "
                             "negative photocurrent")
        return [self.base, self.base, second, third]

    def __call__(self, darker, brighter):
        self.runs += 1
        lights = self.lights(darker, brighter)
        plot = simulate.run(f"threshold_{self.level.name}{self.runs}", self.body,
                            {f"light{frame}": light for frame, light in enumerate(lights)},
                            self.header, self.netlist, self.folder)
        vdd = post.supply(plot)
        starts = post.row_starts(plot, vdd)
        if len(starts) < FRAMES:
            raise post.BenchError(f"{len(starts)} frames ran, the bench needs {FRAMES}")
        starts = starts[:FRAMES]
        spoiled = post.latch_faults(plot, starts, 2, vdd)
        if spoiled:
            raise post.BenchError(f"run {self.runs}: a latch moved with its strobe closed")
        levels, steps = post.photodiode_steps(plot, starts)
        self.levels = levels

        # frame 2 holds the first compared step and frame 3 the other
        darker_frame, brighter_frame = (2, 3) if self.level.first == "darker" else (3, 2)
        darker_step, brighter_step = steps[darker_frame], -steps[brighter_frame]
        if darker_step <= 0 or brighter_step <= 0:
            raise post.BenchError(f"run {self.runs}: realised steps {darker_step * 1e3:+.2f} and "
                                  f"{-brighter_step * 1e3:+.2f} mV do not go the planned ways")
        self.slopes["darker"] = darker_step / abs(lights[darker_frame - 1] - lights[darker_frame])
        self.slopes["brighter"] = brighter_step / abs(lights[brighter_frame] - lights[brighter_frame - 1])
        said_darker, _ = post.read_change(plot, starts[darker_frame], vdd)
        said_brighter, _ = post.read_change(plot, starts[brighter_frame], vdd)
        print(f"{self.level.name} run {self.runs}: darker {darker_step * 1e3:.2f} mV read {said_darker}, "
              f"brighter {brighter_step * 1e3:.2f} mV read {said_brighter}, pd {levels[1]:.4f} V")
        return threshold.Trial(darker_step, said_darker == events.DARKER,
                               brighter_step, said_brighter == events.BRIGHTER)


def both_levels(header, netlist, folder, start=DEEP_START, spreads=(DEEP_SPREAD, NEAR_SPREAD)):
    """Thresholds deep in the range and near the dark level, with each reference level of pd."""
    body = simulate.body("benches/threshold.sp")
    found = {}
    deep = Comparisons(body, header, netlist, folder, DEEP)
    darker, brighter, _ = threshold.search(deep, start=start, spread=spreads[0])
    found[DEEP.name] = (darker, brighter, deep.levels[1])
    # the deep level's slopes are a closer guess than the capacitance
    near = Comparisons(body, header, netlist, folder, NEAR, slopes=deep.slopes)
    darker, brighter, _ = threshold.search(near, start=(darker, brighter), spread=spreads[1])
    found[NEAR.name] = (darker, brighter, near.levels[1])
    return found


def main():
    try:
        header, netlist, folder = simulate.environment_paths()
        found = both_levels(header, netlist, folder, SAMPLE_START, (SAMPLE_SPREAD, SAMPLE_SPREAD))
    except (simulate.SimulationError, post.BenchError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # the specification's rows take the level deep in the range
    darker, brighter, _ = found[DEEP.name]
    print(f"dark_mv = {darker * 1e3:.2f}")
    print(f"bright_mv = {brighter * 1e3:.2f}")
    for name, (darker, brighter, level) in found.items():
        print(f"dark_{name}_mv = {darker * 1e3:.2f}")
        print(f"bright_{name}_mv = {brighter * 1e3:.2f}")
        print(f"reference_{name}_v = {level:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
