import pytest

from dobcol import dds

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
