import pytest

from dobcol import events


@pytest.mark.parametrize("plus, minus, change, event, polarity", [
    (1, 1, events.DARKER, 1, 0),
    (0, 0, events.BRIGHTER, 1, 1),
    (1, 0, events.NO_CHANGE, 0, 1),
    (0, 1, events.INVALID, 0, 1),
])
def test_latch_pairs(plus, minus, change, event, polarity):
    decision = events.Decision(plus, minus)
    assert decision.change == change
    assert decision.event == event
    assert decision.polarity == polarity


@pytest.mark.parametrize("event, polarity, change", [
    (1, 1, events.BRIGHTER),
    (1, 0, events.DARKER),
    (0, 1, events.NO_CHANGE),
    (0, 0, events.NO_CHANGE),
    (None, 1, events.INVALID),
])
def test_outputs(event, polarity, change):
    assert events.read_outputs(event, polarity) == change


def test_outputs_agree_with_latches():
    for plus in (0, 1):
        for minus in (0, 1):
            decision = events.Decision(plus, minus)
            if decision.change != events.INVALID:
                assert events.read_outputs(decision.event, decision.polarity) == decision.change


@pytest.mark.parametrize("step, change", [
    (0.14, events.DARKER),
    (-0.14, events.BRIGHTER),
    (0.06, events.NO_CHANGE),
    (-0.06, events.NO_CHANGE),
    (0.2, events.DARKER),
])
def test_expected_change_sign(step, change):
    assert events.expected_change(step) == change


def test_logic_levels():
    assert events.logic_level(1.7, 1.8) == 1
    assert events.logic_level(0.1, 1.8) == 0
    assert events.logic_level(0.9, 1.8) is None
    with pytest.raises(ValueError):
        events.logic_level(1.0, 0.0)


def test_sample_outside_run():
    with pytest.raises(ValueError):
        events.sample([0.0, 1.0], [0.0, 1.0], 2.0)
    assert events.sample([0.0, 1.0], [0.0, 2.0], 0.25) == pytest.approx(0.5)
