import pytest
from synthetic import VDD, Waves, case_path, write_raw

from dobcol import dds, dds_bench, post, raw, timing

DIFFERENCES = [0.0, 0.1, 0.2, 0.3]


def test_expected_output():
    assert dds.expected_output(0.4, 0.3) == pytest.approx(1.0)
    assert dds.expected_output(0.4, 0.0) == pytest.approx(0.4)


def test_exact_gain_has_no_error():
    outputs = [0.4 + 2 * difference for difference in DIFFERENCES]
    assert dds.gain_error(DIFFERENCES, outputs) == pytest.approx(0.0, abs=1e-12)


def test_low_gain_is_negative():
    outputs = [0.41 + 1.9 * difference for difference in DIFFERENCES]
    assert dds.gain_error(DIFFERENCES, outputs) == pytest.approx(-0.05)


@pytest.mark.parametrize("gains, worst", [([2.02, 1.95, 2.01], -0.025), ([1.95, 2.02, 2.01], -0.025),
                                          ([2.06, 1.97, 2.0], 0.03), ([1.97, 2.0, 2.06], 0.03)])
def test_worst_is_picked_in_either_order(gains, worst):
    outputs = [0.4] + [0.4 + gain * difference for gain, difference in zip(gains, DIFFERENCES[1:])]
    assert dds.gain_error(DIFFERENCES, outputs) == pytest.approx(worst)


def test_relative_error_of_one_output():
    assert dds.dds_error(1.0, 0.4, 0.3) == pytest.approx(0.0)
    assert dds.dds_error(0.7, 0.4, 0.3) == pytest.approx(-0.3)


def test_bad_inputs():
    with pytest.raises(ValueError):
        dds.gain_error([0.0], [0.4])
    with pytest.raises(ValueError):
        dds.gain_error([0.0, 0.0], [0.4, 0.4])


def test_zero_output_is_the_line_at_zero_difference():
    differences = [0.001, 0.05, 0.1, 0.3]
    outputs = [0.396 + 1.99 * difference for difference in differences]
    assert dds.zero_output(differences, outputs) == pytest.approx(0.396)
    assert dds.zero_output(differences[::-1], outputs[::-1]) == pytest.approx(0.396)


def test_zero_output_refuses_bad_inputs():
    with pytest.raises(ValueError):
        dds.zero_output([0.1], [0.6])
    with pytest.raises(ValueError):
        dds.zero_output([0.1, 0.1], [0.6, 0.6])
    with pytest.raises(ValueError):
        dds.zero_output([0.0, 0.1], [0.4])


# reads of the column bench, from synthetic rows

RESET_LEVEL = 0.97
REFERENCE = 0.4


def row_waves(differences, gain=2.0, zero=0.396, rows=None, skip_fall=None, end=None, frame=None, exposure=None,
              step=10e-9):
    """A column that reads its pixel once a frame, one row unless given: row 0 dark, then one row for each
    difference. With an exposure, rst_n holds the pixel from clock 50 until its release."""
    rows = rows or len(differences) + 1
    row = timing.ROW_CLOCKS * timing.CLOCK_S
    frame = frame or row
    waves = Waves(end or (rows * frame + 20e-6), step=step)
    waves.constant("vdd", VDD)
    waves.constant("vref", REFERENCE)
    waves.constant("col_aps", RESET_LEVEL)
    waves.constant("dds_out", zero)
    waves.constant("rst_n", VDD)
    for index in range(rows):
        start = 20e-6 + index * frame
        waves.set("rst_n", timing.at(start, timing.RESET_START), timing.at(start, timing.RESET_END), 0.0)
        if exposure:
            release = start + frame - exposure * row + timing.RESET_END * timing.CLOCK_S
            waves.set("rst_n", timing.at(start, timing.HOLD_START), release, 0.0)
        difference = ([0.0] + list(differences))[index] if index <= len(differences) else 0.0
        waves.set("v(rs)", start, start + row - 50e-9, VDD)
        if index != skip_fall:
            waves.set("v(s)", start, timing.at(start, timing.SAMPLE_END), VDD)
        else:
            waves.set("v(s)", start, start + row, VDD)
        waves.set("col_aps", start, timing.at(start, timing.RESET_START), RESET_LEVEL - difference)
        waves.set("dds_out", timing.at(start, timing.RESET_END), start + row, zero + gain * difference)
    return waves


def read_back(waves, name):
    return raw.transient(write_raw(case_path(name), waves.vectors))


def test_reads_give_the_differences_and_outputs():
    differences = [0.15, 0.3, 0.05]
    plot = read_back(row_waves(differences, gain=1.96), "dds_reads.raw")
    found = dds_bench.reads(plot, rows=4)
    assert dds_bench.differences(found) == pytest.approx(differences, abs=1e-9)
    assert [output for _, _, output in found] == pytest.approx([0.396 + 1.96 * d for d in differences])
    ranked = sorted(zip(dds_bench.differences(found), [output for _, _, output in found]))
    assert dds.gain_error(*zip(*ranked)) == pytest.approx(-0.02)


def test_reads_keep_the_sign_of_a_difference():
    plot = read_back(row_waves([-0.1, 0.2]), "dds_reads_sign.raw")
    assert dds_bench.differences(dds_bench.reads(plot, rows=3)) == pytest.approx([-0.1, 0.2], abs=1e-9)


def test_reads_fail_without_a_sample_edge():
    plot = read_back(row_waves([0.1, 0.2], skip_fall=2), "dds_reads_no_fall.raw")
    with pytest.raises(post.BenchError, match="s fell 0 times"):
        dds_bench.reads(plot, rows=3)


def test_reads_fail_on_a_short_run():
    row = timing.ROW_CLOCKS * timing.CLOCK_S
    plot = read_back(row_waves([0.1, 0.2], end=20e-6 + 2 * row + 40 * timing.CLOCK_S), "dds_reads_short.raw")
    with pytest.raises(post.BenchError, match="ends before"):
        dds_bench.reads(plot, rows=3)
    with pytest.raises(post.BenchError, match="rows ran"):
        dds_bench.reads(plot, rows=5)


def test_reads_fail_without_the_output():
    waves = row_waves([0.1, 0.2])
    del waves.vectors["dds_out"]
    with pytest.raises(post.BenchError, match="dds_out"):
        dds_bench.reads(read_back(waves, "dds_reads_no_output.raw"), rows=3)


def test_garbled_raw_file_fails():
    path = write_raw(case_path("dds_reads_garbled.raw"), row_waves([0.1, 0.2]).vectors)
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pnts:", 1))
    with pytest.raises(raw.RawError):
        raw.transient(path)


# calibration of the photocurrents

def difference_of(light):
    """Difference at col_aps against the photocurrent, with a curvature like the junction's."""
    return 0.0008 + 2.0e8 * light - 1.5e16 * light ** 2


def test_calibration_lands_every_read_on_its_plan():
    lights = dds_bench.first_guess()
    measured = [difference_of(light) for light in lights]
    for _ in range(2):
        lights = dds_bench.correct(lights, measured)
        measured = [difference_of(light) for light in lights]
    assert lights[0] == 0
    assert measured[1:] == pytest.approx(dds_bench.PLAN[1:], abs=0.2e-3)
    assert dds_bench.on_plan(measured)
    assert max(measured) > 0.3


def test_calibration_refuses_a_falling_difference():
    lights = dds_bench.first_guess()
    with pytest.raises(ValueError, match="falls"):
        dds_bench.correct(lights, [-difference_of(light) for light in lights])


@pytest.mark.parametrize("read, error", [(2, 0.0025), (2, -0.0025), (0, 0.011), (5, 0.0021)])
def test_plan_check_catches_a_read_off_its_level(read, error):
    measured = list(dds_bench.PLAN)
    assert dds_bench.on_plan(measured)
    measured[read] += error
    assert not dds_bench.on_plan(measured)


def test_plan_check_needs_every_read():
    assert not dds_bench.on_plan(dds_bench.PLAN[:-1])


# the whole bench on a column of known gain

def printed(output, name):
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


@pytest.mark.parametrize("gain, error_pct", [(1.96, -2.0), (2.08, 4.0)])
def test_bench_prints_the_gain_error_of_the_column(gain, error_pct, signoff_environment, monkeypatch, capsys):
    runs = []

    def column(name, body, parameters, *arguments, **options):
        lights = [parameters[f"light{row}"] for row in range(1, len(dds_bench.PLAN) + 1)]
        runs.append(lights)
        waves = row_waves([difference_of(light) for light in lights], gain=gain, zero=0.395)
        return read_back(waves, f"dds_bench_{name}.raw")

    monkeypatch.setattr(dds_bench.simulate, "run", column)
    assert dds_bench.main() == 0
    output = capsys.readouterr().out
    assert 2 <= len(runs) <= dds_bench.CALIBRATIONS
    assert printed(output, "gain_error_pct") == pytest.approx(error_pct, abs=1e-3)
    assert printed(output, "dds_zero_v") == pytest.approx(0.395, abs=1e-5)
    assert printed(output, "zero_mv") == pytest.approx(-5.0, abs=1e-2)
    assert printed(output, "difference_max_v") > 0.3


def test_bench_fails_when_the_plan_is_out_of_reach(signoff_environment, monkeypatch, capsys):

    def clipped(name, body, parameters, *arguments, **options):
        lights = [parameters[f"light{row}"] for row in range(1, len(dds_bench.PLAN) + 1)]
        waves = row_waves([min(difference_of(light), 0.28) for light in lights])
        return read_back(waves, f"dds_bench_clipped_{name}.raw")

    monkeypatch.setattr(dds_bench.simulate, "run", clipped)
    assert dds_bench.main() == 1
    assert "gain_error_pct" not in capsys.readouterr().out


# the exposed mode: real frames, each read after its own exposure

FRAME_PERIOD = 2e-3
EXPOSURE = 60
DARK_DROP = 0.094


def exposed_difference_of(light):
    """Difference at col_aps of a read lit over a 60-row exposure, on top of the dark drop."""
    return DARK_DROP + 1.7e10 * light - 2e20 * light ** 2


def exposed_waves(lights, gain=2.0, zero=0.395, exposure=EXPOSURE):
    return row_waves([exposed_difference_of(light) for light in lights], gain=gain, zero=zero, frame=FRAME_PERIOD,
                     exposure=exposure, step=100e-9)


@pytest.mark.parametrize("settings, expected", [
    ({}, None),
    ({"SIGNOFF_FRAME_PERIOD": "0.002"}, dds_bench.Framing(2e-3, 240)),
    ({"SIGNOFF_FRAME_PERIOD": "0.002", "SIGNOFF_EXPOSURE": "60.0"}, dds_bench.Framing(2e-3, 60)),
    ({"SIGNOFF_FRAME_PERIOD": "8.17e-3", "SIGNOFF_EXPOSURE": "980"}, dds_bench.Framing(8.17e-3, 980)),
])
def test_framing_from_the_row(settings, expected):
    assert dds_bench.framing(settings) == expected


@pytest.mark.parametrize("settings, message", [
    ({"SIGNOFF_EXPOSURE": "60"}, "needs a frame period"),
    ({"SIGNOFF_FRAME_PERIOD": "0.002", "SIGNOFF_EXPOSURE": "15"}, "not a whole number from 16"),
    ({"SIGNOFF_FRAME_PERIOD": "0.002", "SIGNOFF_EXPOSURE": "60.5"}, "not a whole number from 16"),
    ({"SIGNOFF_FRAME_PERIOD": "0.002", "SIGNOFF_EXPOSURE": "241"}, "not a whole number from 16"),
    ({"SIGNOFF_FRAME_PERIOD": "8.17e-3", "SIGNOFF_EXPOSURE": "981"}, "not a whole number from 16"),
    ({"SIGNOFF_FRAME_PERIOD": "1e-3", "SIGNOFF_EXPOSURE": "60"}, "shorter than the 240 rows"),
])
def test_framing_refuses_what_the_sequencer_cannot_run(settings, message):
    with pytest.raises(ValueError, match=message):
        dds_bench.framing(settings)


def test_exposed_read_is_lit_from_its_release_to_clock_36():
    framing = dds_bench.Framing(2e-3, 60)
    assert framing.lit_time == pytest.approx(2993 * timing.CLOCK_S)
    assert framing.held and not dds_bench.Framing(2e-3, 240).held
    assert framing.parameters() == {"frame_period": 2e-3, "exposure": 60}


def exposed_environment(monkeypatch, exposure=EXPOSURE):
    monkeypatch.setenv("SIGNOFF_FRAME_PERIOD", f"{FRAME_PERIOD}")
    monkeypatch.setenv("SIGNOFF_EXPOSURE", f"{exposure}")


def test_exposed_bench_counts_the_plan_from_the_dark_read(signoff_environment, monkeypatch, capsys):
    exposed_environment(monkeypatch)
    runs = []

    def column(name, body, parameters, *arguments, **options):
        lights = [parameters[f"light{row}"] for row in range(1, len(dds_bench.PLAN) + 1)]
        runs.append((body, parameters))
        return read_back(exposed_waves(lights, gain=1.97), f"dds_exposed_{name}.raw")

    monkeypatch.setattr(dds_bench.simulate, "run", column)
    assert dds_bench.main() == 0
    output = capsys.readouterr().out
    body, parameters = runs[-1]
    assert "exposure" in body and parameters["exposure"] == EXPOSURE and parameters["frame_period"] == FRAME_PERIOD
    assert printed(output, "difference_min_v") == pytest.approx(DARK_DROP, abs=1e-6)
    assert printed(output, "difference_max_v") - DARK_DROP == pytest.approx(0.303, abs=dds_bench.TOLERANCE)
    assert printed(output, "gain_error_pct") == pytest.approx(-1.5, abs=1e-3)
    # 0.395 V at zero difference against a 0.4 V reference, and the dark read less its 2 x 94 mV
    assert printed(output, "zero_mv") == pytest.approx(-5.0, abs=1e-2)
    assert printed(output, "dark_zero_mv") == pytest.approx(-5.0 - 0.03 * DARK_DROP * 1e3, abs=1e-2)
    assert printed(output, "exposure_rows") == EXPOSURE


def test_exposed_bench_fails_on_a_drive_without_the_hold(signoff_environment, monkeypatch, capsys):
    exposed_environment(monkeypatch)

    def unheld(name, body, parameters, *arguments, **options):
        lights = [parameters[f"light{row}"] for row in range(1, len(dds_bench.PLAN) + 1)]
        return read_back(exposed_waves(lights, exposure=None), f"dds_unheld_{name}.raw")

    monkeypatch.setattr(dds_bench.simulate, "run", unheld)
    assert dds_bench.main() == 1
    output = capsys.readouterr()
    assert "rst_n released" in output.err
    assert "gain_error_pct" not in output.out


def test_exposed_bench_fails_on_a_hold_across_the_read(signoff_environment, monkeypatch, capsys):
    exposed_environment(monkeypatch)

    def held_through(name, body, parameters, *arguments, **options):
        lights = [parameters[f"light{row}"] for row in range(1, len(dds_bench.PLAN) + 1)]
        waves = exposed_waves(lights)
        # held again from clock 39, as R29 warns, so the read sees the pixel in reset
        for index in range(len(dds_bench.PLAN) + 1):
            start = 20e-6 + index * FRAME_PERIOD
            waves.set("rst_n", timing.at(start, timing.RESET_START), timing.at(start, timing.HOLD_START), 0.0)
        return read_back(waves, f"dds_held_through_{name}.raw")

    monkeypatch.setattr(dds_bench.simulate, "run", held_through)
    assert dds_bench.main() == 1
    assert "rst_n held" in capsys.readouterr().err
