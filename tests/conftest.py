"""Derlo test setup."""
import sys
from pathlib import Path

# tools/ is not a package; make osc_extract importable for the tests.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
