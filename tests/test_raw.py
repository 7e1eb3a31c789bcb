import numpy as np
import pytest

from dobcol import raw
from synthetic import case_path, write_raw

VECTORS = {"time": [0.0, 1e-9, 2e-9, 3e-9], "v(a)": [0.0, 0.5, 1.0, 1.5], "v(b)": [1.8, 1.7, -0.2, 3.25]}


@pytest.mark.parametrize("binary", [True, False])
def test_reads_back_known_values(binary):
    path = write_raw(case_path(f"known_{binary}.raw"), VECTORS, binary=binary)
    plot = raw.transient(path)
    assert plot.points == 4
    assert plot["v(b)"][2] == pytest.approx(-0.2)
    assert plot["V(A)"][3] == pytest.approx(1.5)
    assert np.allclose(plot["time"], VECTORS["time"])


def test_truncated_binary_is_an_error():
    path = write_raw(case_path("whole.raw"), VECTORS)
    blob = path.read_bytes()
    cut = case_path("truncated.raw")
    cut.write_bytes(blob[:-13])
    with pytest.raises(raw.RawError, match="cut short"):
        raw.transient(cut)


def test_truncated_ascii_is_an_error():
    path = write_raw(case_path("whole_ascii.raw"), VECTORS, binary=False)
    text = path.read_bytes()
    cut = case_path("truncated_ascii.raw")
    cut.write_bytes(text[: len(text) // 2])
    with pytest.raises(raw.RawError):
        raw.transient(cut)


def test_garbled_header_is_an_error():
    path = write_raw(case_path("garbled_source.raw"), VECTORS)
    blob = path.read_bytes().replace(b"No. Points: 4", b"No. Pts: four")
    garbled = case_path("garbled_header.raw")
    garbled.write_bytes(blob)
    with pytest.raises(raw.RawError):
        raw.transient(garbled)


def test_garbled_ascii_value_is_an_error():
    path = write_raw(case_path("ascii_source.raw"), VECTORS, binary=False)
    text = path.read_text().replace("1.500000000000000e+00", "1.5e+0x")
    garbled = case_path("garbled_value.raw")
    garbled.write_text(text)
    with pytest.raises(raw.RawError, match="unreadable value"):
        raw.transient(garbled)


def test_garbled_binary_values_are_an_error():
    path = write_raw(case_path("binary_source.raw"), VECTORS)
    blob = bytearray(path.read_bytes())
    blob[-8:] = b"\xff" * 8
    garbled = case_path("garbled_binary.raw")
    garbled.write_bytes(bytes(blob))
    with pytest.raises(raw.RawError, match="not finite"):
        raw.transient(garbled)


def test_not_a_raw_file():
    path = case_path("text.raw")
    path.write_text("hello\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_file():
    with pytest.raises(raw.RawError):
        raw.read(case_path("absent.raw"))


def test_missing_vector_is_named():
    path = write_raw(case_path("named.raw"), VECTORS)
    with pytest.raises(KeyError, match="v\\(c\\)"):
        raw.transient(path)["v(c)"]
