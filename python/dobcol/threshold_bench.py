"""Threshold bench: the thresholds that the column applies, found with real comparisons at the row timing."""

import sys

from . import events, post, simulate, threshold, timing

FRAMES = 4
# signal level of the reference frame, as a photocurrent drop over one frame
BASE_DROP = 0.25
CAPACITANCE_GUESS = 22e-15


class Comparisons:
    """Runs one darker and one brighter comparison a run, with photocurrents from the last run's slopes."""

    def __init__(self, body, header, netlist, folder, frame=timing.FRAME_S):
        self.body, self.header, self.netlist, self.folder = body, header, netlist, folder
        self.base = BASE_DROP * CAPACITANCE_GUESS / frame
        # volts at pd for each ampere of photocurrent over a frame, on each side
        self.slopes = {"darker": frame / CAPACITANCE_GUESS, "brighter": frame / CAPACITANCE_GUESS}
        self.runs = 0
        self.levels = []

    def __call__(self, darker, brighter):
        self.runs += 1
        # darker is less light, so pd ends higher
        second = self.base - darker / self.slopes["darker"]
        third = second + brighter / self.slopes["brighter"]
        if second < 0:
            raise ValueError(f"a {darker * 1e3:.1f} mV darker step needs a negative photocurrent")
        lights = [self.base, self.base, second, third]
        plot = simulate.run(f"threshold{self.runs}", self.body,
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
        darker_step, brighter_step = steps[2], -steps[3]
        if darker_step <= 0 or brighter_step <= 0:
            raise post.BenchError(f"run {self.runs}: realised steps {darker_step * 1e3:+.2f} and "
                                  f"{-brighter_step * 1e3:+.2f} mV do not go the planned ways")
        self.slopes["darker"] = darker_step / (self.base - second)
        self.slopes["brighter"] = brighter_step / (third - second)
        said_darker, _ = post.read_change(plot, starts[2], vdd)
        said_brighter, _ = post.read_change(plot, starts[3], vdd)
        print(f"run {self.runs}: darker {darker_step * 1e3:.2f} mV read {said_darker}, "
              f"brighter {brighter_step * 1e3:.2f} mV read {said_brighter}, pd {levels[1]:.4f} V")
        return threshold.Trial(darker_step, said_darker == events.DARKER,
                               brighter_step, said_brighter == events.BRIGHTER)


def main():
    try:
        header, netlist, folder = simulate.environment_paths()
        compare = Comparisons(simulate.body("benches/threshold.sp"), header, netlist, folder)
        darker, brighter, _ = threshold.search(compare)
    except (simulate.SimulationError, post.BenchError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"dark_mv = {darker * 1e3:.2f}")
    print(f"bright_mv = {brighter * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
