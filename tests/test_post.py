import numpy as np
import pytest

from dobcol import post, raw, timing
from synthetic import FRAME, VDD, Waves, case_path, scene_waves, write_raw

# Steps of frames 1 to 4: frame 1 is blanked, then brighter, darker and unchanged
SCENE_STEPS = [10.0, -200.0, 200.0, 0.0]
RIGHT = [(0, 0), (1, 1), (1, 0)]


def run(bench, path, *extra):
    return post.main([bench, "--raw", str(path), *extra])


def test_scene_known_answer(capsys):
    path = write_raw(case_path("scene_right.raw"), scene_waves(SCENE_STEPS, RIGHT).vectors)
    assert run("scene", path) == 0
    assert "errors = 0" in capsys.readouterr().out


@pytest.mark.parametrize("decisions", [[(1, 1), (1, 1), (1, 0)], [(0, 0), (0, 0), (1, 0)],
                                       [(0, 0), (1, 1), (1, 1)]])
def test_scene_counts_a_wrong_frame(decisions, capsys):
    path = write_raw(case_path("scene_wrong.raw"), scene_waves(SCENE_STEPS, decisions).vectors)
    assert run("scene", path) == 0
    assert "errors = 1" in capsys.readouterr().out


def test_scene_swapped_polarity_counts_two(capsys):
    path = write_raw(case_path("scene_swapped.raw"), scene_waves(SCENE_STEPS, [(1, 1), (0, 0), (1, 0)]).vectors)
    assert run("scene", path) == 0
    assert "errors = 2" in capsys.readouterr().out


def test_scene_dds_at_half_gain_counts_every_frame(capsys):
    path = write_raw(case_path("scene_half_gain.raw"), scene_waves(SCENE_STEPS, RIGHT, dds_gain=1.0).vectors)
    assert run("scene", path) == 0
    assert "errors = 5" in capsys.readouterr().out


def test_scene_strobe_in_blanked_frame_counts(capsys):
    path = write_raw(case_path("scene_early_strobe.raw"), scene_waves(SCENE_STEPS, RIGHT, strobed_from=1).vectors)
    assert run("scene", path) == 0
    out = capsys.readouterr().out
    assert "errors = 1" in out
    assert "blanked frame 1" in out


def test_scene_event_inside_a_blanked_frame_counts(capsys):
    vectors = scene_waves(SCENE_STEPS, RIGHT).vectors
    time = vectors["time"]
    # a latch reset that left the brighter code would read event 1 until the first strobe
    vectors["v(event)"] = np.where(time < 1e-6 + 2 * FRAME, VDD, vectors["v(event)"])
    path = write_raw(case_path("scene_blanked_event.raw"), vectors)
    assert run("scene", path) == 0
    out = capsys.readouterr().out
    assert "inside a blanked frame" in out
    assert "errors = 1" in out


def test_scene_truncated_raw_fails(capsys):
    path = write_raw(case_path("scene_whole.raw"), scene_waves(SCENE_STEPS, RIGHT).vectors)
    cut = case_path("scene_cut.raw")
    cut.write_bytes(path.read_bytes()[:-1000])
    assert run("scene", cut) == 1
    output = capsys.readouterr()
    assert "errors =" not in output.out
    assert "cut short" in output.err


def test_scene_garbled_raw_fails(capsys):
    path = write_raw(case_path("scene_source.raw"), scene_waves(SCENE_STEPS, RIGHT).vectors)
    garbled = case_path("scene_garbled.raw")
    garbled.write_bytes(path.read_bytes().replace(b"Variables:", b"Varia#les:", 1))
    assert run("scene", garbled) == 1
    assert "errors =" not in capsys.readouterr().out


def test_scene_missing_vector_fails(capsys):
    vectors = scene_waves(SCENE_STEPS, RIGHT).vectors
    del vectors["v(event)"]
    path = write_raw(case_path("scene_no_event.raw"), vectors)
    assert run("scene", path) == 1
    assert "event" in capsys.readouterr().err


def comparator_run(settle_times, targets):
    """One row with two comparisons whose latch input reaches target after the given times."""
    waves = Waves(60e-6)
    start = 1e-6
    waves.constant("v(vdd)", VDD)
    waves.constant("v(cmp_out)", 0.0)
    for (begin, end), settle, target in zip(((timing.HIGH_STEP, timing.PLUS_STROBE_END),
                                             (timing.LOW_STEP, timing.MINUS_STROBE_END)), settle_times, targets):
        step_at, strobe_end = timing.at(start, begin), timing.at(start, end)
        waves.set("v(cmp_out)", step_at, step_at + settle, VDD * (1 - target))
        waves.set("v(cmp_out)", step_at + settle, strobe_end + 0.1e-6, VDD * target)
    return waves.vectors, start


@pytest.mark.parametrize("target", [0, 1])
def test_decision_time_known(target):
    vectors, start = comparator_run([0.8e-6, 1.5e-6], [target, target])
    plot = raw.transient(write_raw(case_path("decision.raw"), vectors))
    first = post.decision_time(plot, timing.at(start, timing.HIGH_STEP), timing.at(start, timing.PLUS_STROBE_END),
                               target, VDD)
    second = post.decision_time(plot, timing.at(start, timing.LOW_STEP), timing.at(start, timing.MINUS_STROBE_END),
                                target, VDD)
    assert first == pytest.approx(0.8e-6, abs=30e-9)
    assert second == pytest.approx(1.5e-6, abs=30e-9)


def test_decision_time_zero_when_already_right():
    vectors, start = comparator_run([0.0, 0.0], [1, 1])
    plot = raw.transient(write_raw(case_path("decision_zero.raw"), vectors))
    assert post.decision_time(plot, timing.at(start, timing.HIGH_STEP), timing.at(start, timing.PLUS_STROBE_END),
                              1, VDD) == pytest.approx(0.0, abs=30e-9)


def test_decision_wrong_at_strobe_is_an_error():
    vectors, start = comparator_run([0.5e-6, 0.5e-6], [1, 1])
    plot = raw.transient(write_raw(case_path("decision_wrong.raw"), vectors))
    with pytest.raises(post.BenchError):
        post.decision_time(plot, timing.at(start, timing.HIGH_STEP), timing.at(start, timing.PLUS_STROBE_END),
                           0, VDD)


def steps_run(steps_mv, decisions, settle_times):
    waves = scene_waves(steps_mv, decisions)
    waves.constant("v(cmp_out)", 0.0)
    for frame_index, settle in enumerate(settle_times, start=2):
        start = 1e-6 + frame_index * FRAME
        plus, minus = decisions[frame_index - 2]
        for (begin, end), target in zip(((timing.HIGH_STEP, timing.PLUS_STROBE_END),
                                         (timing.LOW_STEP, timing.MINUS_STROBE_END)), (plus, minus)):
            step_at, strobe_end = timing.at(start, begin), timing.at(start, end)
            waves.set("v(cmp_out)", step_at, step_at + settle, VDD * (1 - target))
            waves.set("v(cmp_out)", step_at + settle, strobe_end + 0.1e-6, VDD * target)
    return waves.vectors


@pytest.mark.parametrize("settle_times, longest", [([0.4e-6, 1.2e-6, 0.3e-6], 1.2), ([1.2e-6, 0.4e-6, 0.3e-6], 1.2)])
def test_steps_longest_in_either_order(settle_times, longest, capsys):
    vectors = steps_run([10.0, -141.5, 141.5, 58.5], [(0, 0), (1, 1), (1, 0)], settle_times)
    path = write_raw(case_path("steps.raw"), vectors)
    assert run("steps", path, "--cases", "2,1") == 0
    out = capsys.readouterr().out
    assert "missed_140 = 0" in out
    assert "flagged_60 = 0" in out
    value = float(out.split("compare_us = ")[1].split()[0])
    assert value == pytest.approx(longest, abs=0.03)


def test_steps_counts_misses_and_false_flags(capsys):
    vectors = steps_run([10.0, -141.5, 141.5, -58.5], [(1, 1), (1, 1), (0, 0)], [0.1e-6, 0.1e-6, 0.1e-6])
    path = write_raw(case_path("steps_wrong.raw"), vectors)
    assert run("steps", path, "--cases", "2,1") == 0
    out = capsys.readouterr().out
    assert "missed_140 = 1" in out
    assert "flagged_60 = 1" in out


@pytest.mark.parametrize("large", [-139.5, 143.6, -160.0])
def test_steps_outside_the_large_window_fail(large, capsys):
    vectors = steps_run([10.0, large, 141.5, 58.5], [(0, 0), (1, 1), (1, 0)], [0.1e-6] * 3)
    path = write_raw(case_path("steps_between.raw"), vectors)
    assert run("steps", path, "--cases", "2,1") == 1
    assert "neither window" in capsys.readouterr().err


@pytest.mark.parametrize("small", [56.5, -60.6, 45.0])
def test_steps_outside_the_small_window_fail(small, capsys):
    vectors = steps_run([10.0, -141.5, 141.5, small], [(0, 0), (1, 1), (1, 0)], [0.1e-6] * 3)
    path = write_raw(case_path("steps_small.raw"), vectors)
    assert run("steps", path, "--cases", "2,1") == 1
    assert "neither window" in capsys.readouterr().err


def test_steps_latch_that_moves_with_its_strobe_low_counts(capsys):
    vectors = steps_run([10.0, -141.5, 141.5, 58.5], [(0, 0), (1, 1), (1, 0)], [0.1e-6] * 3)
    start = 1e-6 + 4 * FRAME
    time = vectors["time"]
    # C- still holds the darker frame's 1 and drops for a while between the strobes of the next frame
    flip = (time >= timing.at(start, 20)) & (time < timing.at(start, 27))
    vectors["v(c_minus)"] = np.where(flip, 0.0, vectors["v(c_minus)"])
    path = write_raw(case_path("steps_glitch.raw"), vectors)
    assert run("steps", path, "--cases", "2,1") == 0
    out = capsys.readouterr().out
    assert "c_minus changed with its strobe low" in out
    assert "flagged_60 = 1" in out
    assert "missed_140 = 0" in out


def test_steps_change_on_the_strobe_edge_is_no_glitch(capsys):
    vectors = steps_run([10.0, -141.5, 141.5, 58.5], [(0, 0), (1, 1), (1, 0)], [0.1e-6] * 3)
    time = vectors["time"]
    start = 1e-6 + 3 * FRAME
    # C+ of the darker frame rises between the same two points as its strobe
    edge = time[np.searchsorted(time, timing.at(start, 14.5))]
    vectors["v(c_plus)"] = np.where((time >= edge) & (time < timing.at(start, 15)), VDD, vectors["v(c_plus)"])
    path = write_raw(case_path("steps_edge.raw"), vectors)
    assert run("steps", path, "--cases", "2,1") == 0
    assert "strobe low" not in capsys.readouterr().out


def test_steps_change_inside_the_strobe_is_no_glitch(capsys):
    vectors = steps_run([10.0, -141.5, 141.5, 58.5], [(0, 0), (1, 1), (1, 0)], [0.1e-6] * 3)
    path = write_raw(case_path("steps_clean.raw"), vectors)
    assert run("steps", path, "--cases", "2,1") == 0
    assert "strobe low" not in capsys.readouterr().out


def test_steps_wrong_plan_fails(capsys):
    vectors = steps_run([10.0, -150.0, 150.0, 40.0], [(0, 0), (1, 1), (1, 0)], [0.1e-6] * 3)
    path = write_raw(case_path("steps_plan.raw"), vectors)
    assert run("steps", path, "--cases", "3,1") == 1


def static_waves(dark_aps, mid_aps):
    """Two unchanged pixels under the static bench's names, each with its col_aps level."""
    vectors = {}
    for prefix, aps in (("dark", dark_aps), ("mid", mid_aps)):
        waves = scene_waves([0.2, -0.1, 0.1], [(1, 0), (1, 0)])
        waves.constant("v(col_aps)", aps)
        waves.constant("v(vc)", 0.62)
        for name, values in waves.vectors.items():
            if name == "time":
                vectors["time"] = values
            elif name == "v(vdd)":
                vectors["v(vdd)"] = values
            else:
                vectors[f"{prefix}_{name[2:-1]}"] = values
    return vectors


def test_static_judges_frames_in_range(capsys):
    path = write_raw(case_path("static_in_range.raw"), static_waves(0.30, 0.55))
    assert run("static", path) == 0
    out = capsys.readouterr().out
    assert "events = 0" in out
    assert "not judged" not in out


def test_static_skips_a_blind_pixel(capsys):
    path = write_raw(case_path("static_one_blind.raw"), static_waves(0.05, 0.55))
    assert run("static", path) == 0
    out = capsys.readouterr().out
    assert "dark frame 2" in out and "not judged" in out
    assert "events = 0" in out


def test_static_with_no_frame_in_range_fails(capsys):
    path = write_raw(case_path("static_blind.raw"), static_waves(0.05, 0.2))
    assert run("static", path) == 1
    assert "working range" in capsys.readouterr().err
