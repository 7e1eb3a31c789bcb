import sys
from pathlib import Path

# The tree under test comes first, so a patched copy is tested rather than an installed package
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
