"""Reader for ngspice raw files, binary and ASCII, real and complex."""

from dataclasses import dataclass, field

import numpy as np


class RawError(ValueError):
    """A raw file that cannot be read whole."""


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    variables: list
    data: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise KeyError(f"vector {name!r} is not in plot {self.name!r}; it has {sorted(self.data)}")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data

    @property
    def points(self):
        return len(next(iter(self.data.values()))) if self.data else 0


def _header_value(line, key):
    if not line.lower().startswith(key.lower()):
        raise RawError(f"expected {key!r}, found {line[:60]!r}")
    return line.split(":", 1)[1].strip()


def _read_line(blob, position):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawError("the file ends inside a header")
    try:
        text = blob[position:end].decode("ascii")
    except UnicodeDecodeError as error:
        raise RawError(f"unreadable header line at byte {position}") from error
    return text.rstrip("\r"), end + 1


def _parse_plot(blob, position):
    header = {}
    while True:
        line, position = _read_line(blob, position)
        if not line.strip():
            continue
        key = line.split(":", 1)[0].strip().lower()
        if key == "variables":
            break
        if ":" not in line:
            raise RawError(f"garbled header line {line[:60]!r}")
        header[key] = line.split(":", 1)[1].strip()
    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawError(f"header has no {required!r} line")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError as error:
        raise RawError("variable or point count is not a number") from error
    if count < 1 or points < 0:
        raise RawError("variable or point count out of range")
    variables = []
    for index in range(count):
        line, position = _read_line(blob, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"garbled variable line {line[:60]!r}")
        variables.append(fields[1].lower())
    complex_data = "complex" in header["flags"].lower()
    line, position = _read_line(blob, position)
    kind = line.strip().lower()
    plot = Plot(header.get("title", ""), header["plotname"], header["flags"], variables)
    if kind == "binary:":
        width = 2 if complex_data else 1
        size = points * count * width * 8
        chunk = blob[position:position + size]
        if len(chunk) < size:
            raise RawError(f"binary data cut short: {len(chunk)} of {size} bytes")
        values = np.frombuffer(chunk, dtype="<f8").reshape(points, count * width)
        if complex_data:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        position += size
        if not np.all(np.isfinite(values)):
            raise RawError("binary data holds values that are not finite")
    elif kind == "values:":
        values, position = _parse_ascii(blob, position, points, count, complex_data)
    else:
        raise RawError(f"expected 'Binary:' or 'Values:', found {line[:60]!r}")
    for index, name in enumerate(variables):
        column = values[:, index]
        plot.data[name] = column if complex_data else column.real.astype(float)
    return plot, position


def _number(text, complex_data):
    try:
        if complex_data:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError as error:
        raise RawError(f"unreadable value {text!r}") from error


def _parse_ascii(blob, position, points, count, complex_data):
    values = np.zeros((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        for index in range(count):
            while True:
                line, position = _read_line(blob, position)
                if line.strip():
                    break
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"garbled data line {line[:60]!r} for point {point}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawError(f"garbled data line {line[:60]!r}")
                text = fields[0]
            values[point, index] = _number(text, complex_data)
    return values, position


def read(path):
    """Every plot of a raw file, in file order."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot open {path}: {error}") from error
    if not blob.startswith(b"Title:"):
        raise RawError(f"{path} does not start with a raw file header")
    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _parse_plot(blob, position)
        plots.append(plot)
    return plots


def transient(path):
    """The last transient plot of a raw file."""
    plots = [plot for plot in read(path) if "transient" in plot.name.lower()]
    if not plots:
        raise RawError(f"{path} holds no transient analysis")
    plot = plots[-1]
    if "time" not in plot or plot.points < 2:
        raise RawError(f"{path} has a transient plot without a time axis")
    time = plot["time"]
    if np.any(np.diff(time) < 0):
        raise RawError(f"{path} has a time axis that runs backwards")
    return plot
