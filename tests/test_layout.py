# ----------------------------------------------------------------------------
# test_layout.py    Project tree checks
# ----------------------------------------------------------------------------
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_every_listed_cell_has_a_schematic():
    for cell in ("bias", "tia", "limiter", "peakdet", "vref", "comparator", "slicer"):
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        assert f".subckt {cell} " in text
