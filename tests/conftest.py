import sys
from pathlib import Path

import pytest

# The tree under test comes first, so a patched copy is tested rather than an installed package
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))


@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    """Empty header and netlist where a command bench expects signoff's, and the run folder."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path
