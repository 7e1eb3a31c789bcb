import numpy as np
import pytest

from dobcol import post, raw, simulate, steps, timing
from exposed import exposed_waves
from synthetic import case_path, write_raw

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


def test_default_settings_are_those_of_the_whole_frame():
    assert steps.row_settings({}) == {}
    assert steps.exposure_time({}) == timing.FRAME_S
    assert steps.exposure_rows({}) == timing.ROWS
    drops = steps.target_drops()
    assert np.array_equal(steps.first_guess(drops, steps.exposure_time({})), steps.first_guess(drops))


def test_exposure_from_the_environment_sets_the_guess():
    settings = steps.row_settings({"SIGNOFF_EXPOSURE": "60", "SIGNOFF_FRAME_PERIOD": "8.17e-3"})
    assert settings == {"exposure": 60.0, "frame_period": 8.17e-3}
    assert steps.exposure_time(settings) == pytest.approx(0.5e-3)
    drops = steps.target_drops()
    assert steps.first_guess(drops, steps.exposure_time(settings)) == pytest.approx(4 * steps.first_guess(drops))


@pytest.mark.parametrize("environment", [{"SIGNOFF_EXPOSURE": "15"}, {"SIGNOFF_EXPOSURE": "241"},
                                         {"SIGNOFF_EXPOSURE": "sixty"}, {"SIGNOFF_FRAME_PERIOD": "0"}])
def test_exposure_outside_its_range_is_refused(environment):
    with pytest.raises(ValueError):
        steps.row_settings(environment)


def test_formula_at_the_minimum_exposure():
    bright, dark = steps.formula_shifts(0.3, 16)
    assert bright == pytest.approx(8.08e-3, abs=0.01e-3)
    assert dark == pytest.approx(2.96e-3, abs=0.01e-3)


def test_deepest_pair_steps_away_and_back():
    first = steps.deepest_pair()
    blanked = 2
    assert steps.PLAN[first - blanked] == -steps.PLAN[first - blanked + 1]
    drops = steps.target_drops()
    assert drops[first] == pytest.approx(max(drops))


@pytest.mark.parametrize("exposure", [16, 20])
def test_measured_shift_of_a_straight_pixel_is_the_formula(exposure):
    levels = 0.03 + steps.target_drops()
    path = write_raw(case_path(f"steps_shift_{exposure}.raw"), exposed_waves(levels, exposure))
    bright, dark, (bright_formula, dark_formula) = steps.integration_shifts(raw.transient(path), exposure)
    # S is read one clock after the release, so it falls short by one clock of the slope
    assert bright == pytest.approx(bright_formula, rel=3e-3)
    assert dark == pytest.approx(dark_formula, rel=3e-3)
    assert bright_formula == pytest.approx(dark_formula * 20.5 / 7.5)


def test_shift_needs_every_planned_frame():
    levels = 0.03 + steps.target_drops()[:-1]
    path = write_raw(case_path("steps_shift_short.raw"), exposed_waves(levels, 16))
    with pytest.raises(post.BenchError, match="frames ran"):
        steps.integration_shifts(raw.transient(path), 16)


def test_bench_passes_the_exposure_to_its_decks(signoff_environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_EXPOSURE", "60")
    runs = []

    def column(name, body, parameters, *arguments, **options):
        runs.append(dict(parameters))
        raise simulate.SimulationError(f"{name} stopped by the test")

    monkeypatch.setattr(steps.simulate, "run", column)
    assert steps.main() == 1
    assert runs[0]["exposure"] == 60
    assert runs[0]["light1"] == pytest.approx(4 * steps.first_guess(steps.target_drops())[1])
    assert "missed_140" not in capsys.readouterr().out
