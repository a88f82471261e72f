# ----------------------------------------------------------------------------
# test_cell_netlists.py    Rules every cell schematic must keep
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("bias", "tia_core", "limiter", "peakdet", "vref", "comparator", "slicer")
SOURCE = re.compile(r"^[abefghiv]", re.IGNORECASE)


def device_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line and not line.startswith(("*", ".")):
            lines.append(line)
    return lines


def ideal_sources(text):
    return [line for line in device_lines(text) if SOURCE.match(line)]


def mosfets_without_junctions(text):
    missing = []
    for line in device_lines(text):
        if "_fd_pr__nfet" in line or "_fd_pr__pfet" in line:
            keys = {word.split("=")[0].lower() for word in line.split() if "=" in word}
            if not {"ad", "as", "pd", "ps"} <= keys:
                missing.append(line)
    return missing


@pytest.mark.parametrize("cell", CELLS)
def test_every_listed_cell_has_a_schematic(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    assert f".subckt {cell} " in text


@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*.spice")), ids=lambda p: p.name)
def test_cells_hold_no_ideal_source(path):
    assert ideal_sources(path.read_text()) == []


@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*.spice")), ids=lambda p: p.name)
def test_every_mosfet_has_junction_areas(path):
    assert mosfets_without_junctions(path.read_text()) == []


def test_source_finder_sees_a_probe():
    text = ("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\nvloop vr vs 0\n* v comment\n"
            "abridge [a] [b] to_logic\n")
    assert ideal_sources(text) == ["vloop vr vs 0", "abridge [a] [b] to_logic"]


def test_junction_finder_sees_a_missing_area():
    text = ("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1 pd=4 ps=4\n"
            "xm2 d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=1 as=1\n")
    assert mosfets_without_junctions(text) == [
        "xm2 d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=1 as=1"]
