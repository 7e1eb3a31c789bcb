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


def row_waves(differences, gain=2.0, zero=0.396, rows=None, skip_fall=None, end=None):
    """A column that reads its pixel once a row: row 0 dark, then one row for each difference."""
    rows = rows or len(differences) + 1
    row = timing.ROW_CLOCKS * timing.CLOCK_S
    waves = Waves(end or (rows * row + 20e-6), step=10e-9)
    waves.constant("vdd", VDD)
    waves.constant("col_aps", RESET_LEVEL)
    waves.constant("dds_out", zero)
    for index in range(rows):
        start = 20e-6 + index * row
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
    assert printed(output, "difference_max_v") > 0.3


def test_bench_fails_when_the_plan_is_out_of_reach(signoff_environment, monkeypatch, capsys):

    def clipped(name, body, parameters, *arguments, **options):
        lights = [parameters[f"light{row}"] for row in range(1, len(dds_bench.PLAN) + 1)]
        waves = row_waves([min(difference_of(light), 0.28) for light in lights])
        return read_back(waves, f"dds_bench_clipped_{name}.raw")

    monkeypatch.setattr(dds_bench.simulate, "run", clipped)
    assert dds_bench.main() == 1
    assert "gain_error_pct" not in capsys.readouterr().out
