"""Raw files in ngspice's format, written by the tests from waveforms with known answers."""

from pathlib import Path

import numpy as np

from dobcol import timing

CASES = Path(__file__).resolve().parent / "written"


def case_path(name):
    CASES.mkdir(exist_ok=True)
    return CASES / name


def write_raw(path, vectors, binary=True, plotname="Transient Analysis"):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = [
        "Title: synthetic waveforms written by tests/cases/synthetic.py",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
            handle.write(data.astype("<f8").tobytes())
        else:
            lines = header + ["Values:"]
            for point in range(points):
                for index, name in enumerate(names):
                    prefix = f" {point}" if index == 0 else ""
                    lines.append(f"{prefix}\t{vectors[name][point]:.15e}")
            handle.write(("\n".join(lines) + "\n").encode())
    return path


class Waves:
    """Piecewise-constant logic and analog waveforms on a shared time grid."""

    def __init__(self, end, step=20e-9):
        self.time = np.arange(0, end, step)
        self.vectors = {"time": self.time}

    def constant(self, name, value):
        self.vectors[name] = np.full_like(self.time, value)

    def set(self, name, start, stop, value):
        if name not in self.vectors:
            self.constant(name, 0.0)
        window = (self.time >= start) & (self.time < stop)
        self.vectors[name][window] = value

    def ramp(self, name, start, stop, first, last):
        window = (self.time >= start) & (self.time < stop)
        self.vectors[name][window] = first + (last - first) * (self.time[window] - start) / (stop - start)


VDD = 1.8
FRAME = 100e-6


def scene_waves(steps_mv, decisions, dds_gain=2.0, frame=FRAME, strobed_from=2):
    """A column that runs len(steps_mv) + 1 frames of one row each.

    steps_mv[k] is the photodiode step of frame k + 1, and decisions[k] the (C+, C-) pair it reports;
    frames 0 and 1 are blanked and read the reset code C+ C- = 1 0. Each latch takes its value inside its
    own strobe.
    """
    frames = len(steps_mv) + 1
    waves = Waves(frames * frame + 20e-6)
    waves.constant("v(vdd)", VDD)
    waves.constant("v(vref)", 0.4)
    waves.constant("v(pd)", 1.5)
    waves.constant("v(c_plus)", VDD)
    waves.constant("v(polarity)", VDD)
    waves.constant("v(latch_rst_n)", VDD)
    waves.set("v(latch_rst_n)", 0, 0.5e-6, 0.0)
    for name in ("v(rs)", "v(event)", "v(c_minus)", "v(dds_out)", "v(col_aps)", "v(stb_p)", "v(stb_m)"):
        waves.constant(name, 0.0)
    level = 1.5
    for frame_index in range(frames):
        start = 1e-6 + frame_index * frame
        if frame_index > 0:
            level += steps_mv[frame_index - 1] / 1000
        waves.set("v(pd)", start - 0.5e-6, start + frame, level)
        waves.set("v(rs)", start, timing.at(start, timing.ROW_CLOCKS), VDD)
        aps = level - 0.8
        reset = aps + 0.15
        waves.set("v(col_aps)", start, timing.at(start, timing.RESET_START), aps)
        waves.set("v(col_aps)", timing.at(start, timing.RESET_START), start + frame, reset)
        waves.set("v(dds_out)", start, timing.at(start, timing.RESET_START), 0.4)
        waves.set("v(dds_out)", timing.at(start, timing.RESET_START), start + frame, 0.4 + dds_gain * (reset - aps))
        if frame_index >= strobed_from:
            waves.set("v(stb_p)", timing.at(start, 14.5), timing.at(start, timing.PLUS_STROBE_END), VDD)
            waves.set("v(stb_m)", timing.at(start, 27.5), timing.at(start, timing.MINUS_STROBE_END), VDD)
        if frame_index >= 2:
            decide(waves, start, waves.time[-1] + frame, *decisions[frame_index - 2])
    return waves


def decide(waves, start, end, plus, minus):
    """Latches and outputs of a row that latches C+ at clock 15 and C- at clock 28, held until end."""
    waves.set("v(c_plus)", timing.at(start, 15), end, VDD * plus)
    waves.set("v(c_minus)", timing.at(start, 28), end, VDD * minus)
    waves.set("v(event)", timing.at(start, 15), end, VDD * (plus == 0))
    waves.set("v(polarity)", timing.at(start, 15), end, VDD)
    waves.set("v(event)", timing.at(start, 28), end, VDD * (plus == minus))
    waves.set("v(polarity)", timing.at(start, 28), end, VDD * (not (plus and minus)))


def modes_waves(levels, decisions, latch_reset=True, strobed=(2, 5), frame=FRAME):
    """A column across one change of exposure: six frames of one row each, the change taking effect in
    frame 3.

    levels[k] is pd at frame k, and decisions maps each strobed frame to its (C+, C-) pair, which stays on
    the latches until a latch reset. With latch_reset the sequencer pulses latch_rst_n for the first two
    clocks of frame 3.
    """
    waves = Waves(6 * frame + 20e-6)
    waves.constant("v(vdd)", VDD)
    waves.constant("v(c_plus)", VDD)
    waves.constant("v(polarity)", VDD)
    waves.constant("v(latch_rst_n)", VDD)
    waves.set("v(latch_rst_n)", 0, 0.5e-6, 0.0)
    for name in ("v(rs)", "v(event)", "v(c_minus)", "v(stb_p)", "v(stb_m)", "v(pd)"):
        waves.constant(name, 0.0)
    end = waves.time[-1] + frame
    for index, level in enumerate(levels):
        start = 1e-6 + index * frame
        waves.set("v(pd)", start - 0.5e-6, start + frame, level)
        waves.set("v(rs)", start, timing.at(start, timing.ROW_CLOCKS), VDD)
        if index == 3 and latch_reset:
            waves.set("v(latch_rst_n)", start, timing.at(start, 2), 0.0)
            waves.set("v(c_plus)", start, end, VDD)
            waves.set("v(c_minus)", start, end, 0.0)
            waves.set("v(event)", start, end, 0.0)
            waves.set("v(polarity)", start, end, VDD)
        if index in strobed:
            waves.set("v(stb_p)", timing.at(start, 14.5), timing.at(start, timing.PLUS_STROBE_END), VDD)
            waves.set("v(stb_m)", timing.at(start, 27.5), timing.at(start, timing.MINUS_STROBE_END), VDD)
        if index in decisions:
            decide(waves, start, end, *decisions[index])
    return waves
