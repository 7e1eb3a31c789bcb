import numpy as np
import pytest

from dobcol import dds_bench, raw, simulate, steps, threshold, threshold_bench


def test_crossings_of_a_ramp():
    time = np.linspace(0, 1e-3, 1001)
    values = np.where(time < 0.5e-3, time * 3600, 1.8 - (time - 0.5e-3) * 3600)
    found = threshold.crossings(time, values, 0.9)
    assert [direction for _, direction in found] == [1, -1]
    assert found[0][0] == pytest.approx(0.25e-3, rel=1e-6)
    assert found[1][0] == pytest.approx(0.75e-3, rel=1e-6)


class Column:
    """A column with known thresholds, whose realised steps miss the requests by a fixed fraction."""

    def __init__(self, darker, brighter, miss=0.004, polarity_swapped=False):
        self.darker, self.brighter, self.miss = darker, brighter, miss
        self.polarity_swapped = polarity_swapped
        self.runs = 0

    def __call__(self, darker, brighter):
        self.runs += 1
        darker, brighter = darker * (1 + self.miss), brighter * (1 - self.miss)
        flagged_darker, flagged_brighter = darker > self.darker, brighter > self.brighter
        if self.polarity_swapped:
            # a darker pixel read as brighter and the other way round: neither side is ever flagged
            flagged_darker = flagged_brighter = False
        return threshold.Trial(darker, flagged_darker, brighter, flagged_brighter)


@pytest.mark.parametrize("darker, brighter", [(0.0934, 0.1017), (0.1017, 0.0934), (0.0712, 0.1265)])
def test_search_finds_both_thresholds(darker, brighter):
    column = Column(darker, brighter)
    found_darker, found_brighter, sides = threshold.search(column)
    assert found_darker == pytest.approx(darker, abs=0.5e-3)
    assert found_brighter == pytest.approx(brighter, abs=0.5e-3)
    assert found_darker != pytest.approx(found_brighter, abs=1e-3)
    assert sides["darker"].width() <= 1e-3 and sides["brighter"].width() <= 1e-3
    assert column.runs <= 14


def test_search_refuses_swapped_polarity():
    with pytest.raises(ValueError, match="no step up to 400 mV"):
        threshold.search(Column(0.095, 0.095, polarity_swapped=True))


def test_search_refuses_decisions_that_fall_with_the_step():
    # the second run realises a larger darker step than the first and is not flagged
    trials = iter([threshold.Trial(0.1, True, 0.1, True), threshold.Trial(0.12, False, 0.08, False)])

    with pytest.raises(ValueError, match="do not rise"):
        threshold.search(lambda darker, brighter: next(trials))


def test_search_refuses_a_column_that_flags_everything():
    with pytest.raises(ValueError, match="every step down to 5 mV"):
        threshold.search(lambda darker, brighter: threshold.Trial(darker, True, brighter, True))


def test_search_is_limited():
    with pytest.raises(ValueError, match="after 3 runs"):
        threshold.search(Column(0.095, 0.095), limit=3)


COMMAND_BENCHES = [threshold_bench, steps, dds_bench]


@pytest.mark.parametrize("bench", COMMAND_BENCHES)
def test_command_bench_outside_signoff_fails(bench, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "is not set" in output.err
    assert " = " not in output.out


@pytest.mark.parametrize("bench", COMMAND_BENCHES)
def test_command_bench_on_a_garbled_raw_file_fails(bench, signoff_environment, monkeypatch, capsys):
    garbled = signoff_environment / "garbled.raw"
    garbled.write_bytes(b"Title: x\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Varia#les: 2\n")
    monkeypatch.setattr(simulate, "run", lambda *arguments, **options: raw.transient(garbled))
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "error:" in output.err
    assert " = " not in output.out


def test_search_starts_each_side_where_asked():
    requests = []

    def column(darker, brighter):
        requests.append((darker, brighter))
        return threshold.Trial(darker, darker > 0.1063, brighter, brighter > 0.0938)

    found_darker, found_brighter, _ = threshold.search(column, start=(0.106, 0.094), spread=0.002)
    assert requests[0] == pytest.approx((0.106, 0.094))
    assert found_darker == pytest.approx(0.1063, abs=0.5e-3)
    assert found_brighter == pytest.approx(0.0938, abs=0.5e-3)
    assert len(requests) <= 4


@pytest.mark.parametrize("level, expected", [
    (threshold_bench.DEEP, [0.30, 0.30, 0.30 - 0.10, 0.30 - 0.10 + 0.09]),
    (threshold_bench.NEAR, [0.05, 0.05, 0.05 + 0.09, 0.05 + 0.09 - 0.10]),
])
def test_lights_take_the_steps_in_the_level_order(level, expected):
    frame = 2e-3
    compare = threshold_bench.Comparisons("", None, None, None, level, frame)
    # photocurrent as the drop below the dark level that it gives over one frame
    lights = compare.lights(darker=0.10, brighter=0.09)
    drops = [light * frame / threshold_bench.CAPACITANCE_GUESS for light in lights]
    assert drops == pytest.approx(expected)


def test_lights_refuse_a_darker_step_above_the_dark_level():
    compare = threshold_bench.Comparisons("", None, None, None, threshold_bench.NEAR, 2e-3)
    with pytest.raises(ValueError, match="negative photocurrent"):
        compare.lights(darker=0.30, brighter=0.09)
