"""Threshold search: the photodiode steps at which the column starts to flag a change."""

from dataclasses import dataclass, field

import numpy as np


def crossings(time, values, level):
    """Times at which a waveform crosses a level, each with its direction (+1 up, -1 down)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    found = []
    for index in np.nonzero(np.signbit(values[:-1]) != np.signbit(values[1:]))[0]:
        first, second = values[index], values[index + 1]
        fraction = first / (first - second) if first != second else 0.0
        instant = time[index] + fraction * (time[index + 1] - time[index])
        found.append((float(instant), 1 if second > first else -1))
    return found


@dataclass(frozen=True)
class Trial:
    """One run: a darker and a brighter step as realised at pd (both positive), and whether each was flagged."""

    darker: float
    darker_flagged: bool
    brighter: float
    brighter_flagged: bool


@dataclass
class Bracket:
    """The largest realised step that was not flagged and the smallest that was, on one side."""

    side: str
    quiet: float = None
    flagged: float = None
    history: list = field(default_factory=list)

    def add(self, step, was_flagged):
        self.history.append((step, was_flagged))
        if was_flagged:
            self.flagged = step if self.flagged is None else min(self.flagged, step)
        else:
            self.quiet = step if self.quiet is None else max(self.quiet, step)
        if self.quiet is not None and self.flagged is not None and self.flagged <= self.quiet:
            raise ValueError(f"{self.side} side: a {self.flagged * 1e3:.2f} mV step was flagged and a larger "
                             f"{self.quiet * 1e3:.2f} mV step was not, so the decisions do not rise with the step")

    def width(self):
        if self.quiet is None or self.flagged is None:
            return None
        return self.flagged - self.quiet

    def next_request(self, start, spread, tries, largest):
        """Bisection once both ends are known, else a step out, which doubles from the third try on."""
        if self.quiet is not None and self.flagged is not None:
            return (self.quiet + self.flagged) / 2
        if self.quiet is None and self.flagged is None:
            return start
        reach = spread * 2 ** max(tries - 2, 0)
        if self.flagged is None:
            if self.quiet >= largest:
                raise ValueError(f"{self.side} side: no step up to {largest * 1e3:.0f} mV was flagged")
            return min(self.quiet + reach, largest)
        smallest = 0.005
        if self.flagged <= smallest:
            raise ValueError(f"{self.side} side: every step down to {smallest * 1e3:.0f} mV was flagged")
        return max(self.flagged - reach, smallest)

    def threshold(self):
        return (self.quiet + self.flagged) / 2


def search(compare, start=0.1, spread=0.0075, resolution=1e-3, limit=14, largest=0.4):
    """Applied thresholds on the darker and brighter side, each to within resolution.

    compare(darker, brighter) runs one darker and one brighter step of the requested sizes and returns a
    Trial with the steps it realised. Each side keeps a bracket of realised steps, which is halved until
    it is narrower than resolution, and the threshold is its middle. start is one first request for both
    sides, or a (darker, brighter) pair.
    """
    sides = {"darker": Bracket("darker"), "brighter": Bracket("brighter")}
    starts = dict(zip(sides, start)) if isinstance(start, tuple) else dict.fromkeys(sides, start)
    out = {"darker": 0, "brighter": 0}
    # realised over requested step of the last run on each side, so a request lands where it is meant to
    ratio = {"darker": 1.0, "brighter": 1.0}
    for _ in range(limit):
        requests = {}
        for name, bracket in sides.items():
            if bracket.width() is None:
                out[name] += 1
            requests[name] = bracket.next_request(starts[name], spread, out[name], largest) / ratio[name]
        trial = compare(requests["darker"], requests["brighter"])
        ratio = {"darker": trial.darker / requests["darker"], "brighter": trial.brighter / requests["brighter"]}
        sides["darker"].add(trial.darker, trial.darker_flagged)
        sides["brighter"].add(trial.brighter, trial.brighter_flagged)
        widths = [bracket.width() for bracket in sides.values()]
        if all(width is not None and width <= resolution for width in widths):
            return sides["darker"].threshold(), sides["brighter"].threshold(), sides
    raise ValueError(f"no threshold to {resolution * 1e3:g} mV after {limit} runs: "
                     + ", ".join(f"{name} {bracket.history}" for name, bracket in sides.items()))
