import numpy as np
import pytest

from dobcol import steps

# pd level of a frame against its photocurrent: dark level, slope and a curvature like the junction's
DARK, SLOPE, BEND = 1.62, -9.1e10, 2.0e21


def level(light):
    return DARK + SLOPE * light + BEND * light ** 2


def test_planned_steps_reach_both_levels():
    drops = steps.target_drops()
    assert len(drops) == steps.FRAMES
    assert drops[1] == pytest.approx(steps.BASE_DROP)
    levels = set(np.round(drops, 4))
    assert {0.05, 0.133} <= levels
    assert max(levels) == pytest.approx(0.133 + steps.LARGE)
    assert steps.PLAN.count(steps.LARGE) + steps.PLAN.count(-steps.LARGE) == 5


def test_correction_lands_every_frame_on_its_level():
    drops = steps.target_drops()
    lights = steps.first_guess(drops)
    measured = np.array([level(light) for light in lights])
    for _ in range(2):
        lights, dark = steps.correct(lights, measured, drops)
        measured = np.array([level(light) for light in lights])
    realised = steps.realised_steps(measured)
    assert np.allclose(realised, steps.PLAN, atol=0.2e-3)
    assert steps.in_windows(realised)


def test_correction_refuses_a_rising_level():
    drops = steps.target_drops()
    lights = steps.first_guess(drops)
    with pytest.raises(ValueError, match="rises"):
        steps.correct(lights, [DARK + 1e10 * light for light in lights], drops)


@pytest.mark.parametrize("error", [0.0021, -0.0016, 0.0019])
def test_window_check_catches_a_step_off_by_two_millivolts(error):
    realised = list(steps.PLAN)
    assert steps.in_windows(realised)
    realised[3] += error if realised[3] > 0 else -error
    assert not steps.in_windows(realised)
