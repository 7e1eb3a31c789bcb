import pytest

from dobcol import post
from synthetic import case_path, modes_waves, write_raw

# pd a frame: reset level, brighter by 200 mV in frame 2, and the shorter exposure from frame 4
LEVELS = [1.5, 1.5, 1.3, 1.3, 1.58, 1.58]
RIGHT = {2: (0, 0), 5: (1, 0)}


def run(path):
    return post.main(["modes", "--active-row", "0", "--raw", str(path)])


def errors(name, capsys, **options):
    path = write_raw(case_path(name), modes_waves(**options).vectors)
    assert run(path) == 0
    out = capsys.readouterr().out
    return int(out.rsplit("errors = ", 1)[1].split()[0]), out


def test_known_answer(capsys):
    count, out = errors("modes_right.raw", capsys, levels=LEVELS, decisions=RIGHT)
    assert count == 0
    assert "frame 4: pd 1.5800 V, blanked, no strobe and no event" in out


def test_missing_latch_reset_leaves_the_event_on_both_blanked_frames(capsys):
    count, out = errors("modes_no_reset.raw", capsys, levels=LEVELS, decisions=RIGHT, latch_reset=False)
    assert count == 2
    assert "no latch reset before the first strobe" in out


def test_strobe_in_the_second_blanked_frame_counts(capsys):
    count, out = errors("modes_strobed.raw", capsys, levels=LEVELS, decisions=RIGHT, strobed=(2, 4, 5))
    assert count == 1
    assert "frame 4: stb_p strobed" in out


def test_event_in_a_blanked_frame_counts(capsys):
    count, out = errors("modes_blanked_event.raw", capsys, levels=LEVELS, decisions={**RIGHT, 4: (1, 1)},
                        strobed=(2, 5))
    assert count == 1
    assert "frame 4: event read 1" in out


@pytest.mark.parametrize("decisions", [{2: (1, 0), 5: (1, 0)}, {2: (0, 0), 5: (1, 1)}])
def test_wrong_decode_counts(decisions, capsys):
    count, _ = errors("modes_wrong.raw", capsys, levels=LEVELS, decisions=decisions)
    assert count == 1


def test_exposures_too_close_fail(capsys):
    path = write_raw(case_path("modes_close.raw"), modes_waves([1.5, 1.5, 1.3, 1.3, 1.42, 1.42], RIGHT).vectors)
    assert run(path) == 1
    captured = capsys.readouterr()
    assert "errors =" not in captured.out
    assert "the case needs 200 mV" in captured.err


def test_no_event_before_the_change_fails(capsys):
    path = write_raw(case_path("modes_no_event.raw"),
                     modes_waves([1.5, 1.5, 1.5, 1.5, 1.78, 1.78], {2: (1, 0), 5: (1, 0)}).vectors)
    assert run(path) == 1
    assert "must carry an event" in capsys.readouterr().err


def test_short_run_fails(capsys):
    vectors = modes_waves(LEVELS, RIGHT).vectors
    keep = vectors["time"] < 4.5 * 100e-6
    path = write_raw(case_path("modes_short.raw"), {name: values[keep] for name, values in vectors.items()})
    assert run(path) == 1
    assert "only 5 frames ran" in capsys.readouterr().err
