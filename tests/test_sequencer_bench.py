import pytest

from dobcol import sequencer_bench

TRAILER = "tb/sequencer_tb.sv:346: $finish called at 31020442585 (1ps)\n"


def test_known_answer():
    log = ("mismatch in dut frame 1 slot 0 clock 14.75: stb_p = 1, expected 0\n"
           "failures = 32640\n" + TRAILER)
    assert sequencer_bench.count(log, "failures") == 32640


def test_clean_run():
    assert sequencer_bench.count("failures = 0\n" + TRAILER, "failures") == 0


def test_unknown_count_line():
    log = "unknown_after_reset = 2\n" + TRAILER
    assert sequencer_bench.count(log, "unknown_after_reset") == 2


def test_missing_line():
    with pytest.raises(sequencer_bench.BenchError, match="no 'failures = N' line"):
        sequencer_bench.count("VCD info: dumpfile opened\n" + TRAILER, "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 3.5",
                                  "failures = 12 of 40"])
def test_garbled_line(line):
    with pytest.raises(sequencer_bench.BenchError, match="is not a count"):
        sequencer_bench.count(line + "\n" + TRAILER, "failures")


def test_second_line_is_refused():
    with pytest.raises(sequencer_bench.BenchError, match="2 'failures' lines"):
        sequencer_bench.count("failures = 0\nfailures = 3\n", "failures")
