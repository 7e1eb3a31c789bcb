"""ngspice runs of the command benches, on the models and cells that signoff hands over."""

import os
import re
import subprocess
from pathlib import Path

from . import raw, timing

ROOT = Path(__file__).resolve().parents[2]

# ngspice goes on after many errors, so its log is read as well as its exit code
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                     r"unable to open|^\s*undefined parameter", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """A simulation that did not run to its end."""


def row_framing(environment=None):
    """Frame period (s) and exposure (rows) that a row's at values set, and the ones it gave.

    A frame must hold the rows that it reads, and an exposure must be a whole number of rows from the
    shortest to the frame. A frame period alone means an exposure of the whole frame, which need not be a
    whole number of rows (8.17 ms).
    """
    environment = os.environ if environment is None else environment
    given = {}
    for name in ("frame_period", "exposure"):
        text = environment.get(f"SIGNOFF_{name.upper()}")
        if text is not None:
            try:
                given[name] = float(text)
            except ValueError:
                raise ValueError(f"SIGNOFF_{name.upper()} reads {text!r}, not a number") from None
    frame = given.get("frame_period", timing.FRAME_S)
    rows = frame / timing.ROW_S
    if rows < timing.ROWS - 1e-6:
        raise ValueError(f"a frame of {frame:g} s is shorter than the {timing.ROWS} rows that it reads")
    exposure = given.get("exposure", rows)
    if "exposure" in given and (exposure != round(exposure)
                                or not timing.EXPOSURE_MIN <= exposure <= rows + 1e-6):
        raise ValueError(f"an exposure of {exposure:g} rows is not a whole number from {timing.EXPOSURE_MIN} "
                         f"to the frame's {rows:.6g}")
    return frame, exposure, given


def environment_paths():
    """The header and netlist that signoff wrote for this corner and sample, and the run folder."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run the bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist, folder


def run_deck(name, body, parameters, header, netlist, folder, definitions="", timeout=1200):
    """Runs one deck (title, models, cells, extra definitions, bench body, parameters) and returns its log.

    A body that writes a raw file names it {raw}, which becomes NAME.raw in the run folder.
    """
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    result = folder / f"{name}.raw"
    if result.exists():
        result.unlink()
    lines = [f"{name} run of a column command bench", f".include {header}", f".include {netlist}", definitions]
    # The parameters follow the body, so they override its defaults (the last .param of a name wins)
    lines += [body.replace("{raw}", str(result))]
    lines += [f".param {key} = {value:.9g}" for key, value in parameters.items()]
    lines += [".end"]
    deck.write_text("\n".join(lines) + "\n")
    try:
        finished = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                                  timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name} ran past {timeout} s") from error
    log = finished.stdout + finished.stderr
    (folder / f"{name}.log").write_text(log)
    failure = FAILURE.search(log)
    if finished.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {finished.returncode}"
        raise SimulationError(f"{name} failed ({reason}); see {folder / (name + '.log')}")
    return log


def run(name, body, parameters, header, netlist, folder, timeout=1200):
    """Runs one deck whose body writes {raw}, and returns its transient plot."""
    run_deck(name, body, parameters, header, netlist, folder, timeout=timeout)
    return raw.transient(folder / f"{name}.raw")


def body(path):
    """A bench body from benches/, which holds no title line, models or cells of its own."""
    text = (ROOT / path).read_text()
    if not text.startswith("*"):
        raise SimulationError(f"{path} must start with a comment, not a title line")
    return text
