"""Icarus runs of the sequencer's self-checking testbench and reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = {
    "sequencer_tb": (["rtl/sequencer.sv", "tb/sequencer_cosim.sv", "tb/sequencer_tb.sv"], "failures"),
    "sequencer_reset_tb": (["rtl/sequencer.sv", "tb/sequencer_cosim.sv", "tb/sequencer_reset_tb.sv"],
                           "unknown_after_reset"),
}
SHOWN_MISMATCHES = 5


class BenchError(RuntimeError):
    """A testbench that did not compile, run or report."""


def count(log, name):
    """The count on the testbench's one line 'NAME = N'."""
    lines = re.findall(rf"^\s*{name}\s*=(.*)$", log, re.MULTILINE)
    if not lines:
        raise BenchError(f"the testbench printed no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"the testbench printed {len(lines)} '{name}' lines, not one")
    text = lines[0].strip()
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"'{name} = {text}' is not a count")
    return int(text)


def tool(argv, log):
    """Runs iverilog or vvp with its output in LOG, and returns that output."""
    try:
        finished = subprocess.run(argv, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{argv[0]} is not installed") from error
    output = finished.stdout + finished.stderr
    log.write_text(output)
    if finished.returncode != 0:
        raise BenchError(f"{argv[0]} exited with {finished.returncode}; see {log}")
    return output


def run(name, root, folder):
    """Compiles and runs one testbench, and returns its count."""
    sources, figure = BENCHES[name]
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    tool(["iverilog", "-g2012", "-o", str(image), *(str(root / source) for source in sources)],
         folder / f"{name}.compile.log")
    log = tool(["vvp", "-n", str(image)], folder / f"{name}.log")
    for line in re.findall(r"^mismatch.*$", log, re.MULTILINE)[:SHOWN_MISMATCHES]:
        print(f"{name}: {line}", file=sys.stderr)
    return figure, count(log, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder, $SIGNOFF_DIR by default")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give a run folder or run the bench through signoff", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Sources come from the working folder, which signoff sets to the project's root. The package itself
    # can be an install from another tree, such as the unpatched one under a planted fault.
    root = Path.cwd()
    try:
        counts = dict(run(name, root, folder) for name in BENCHES)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for figure, value in counts.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
