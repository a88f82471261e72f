# ----------------------------------------------------------------------------
# test_datasheet_figures.py    Worst figures of the datasheet table
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_figures as figures


def test_lone_max_takes_largest_in_either_order():
    spec = {"name": "offset", "max": 10}
    assert figures.worst(spec, [(3.0, "mV"), (7.5, "mV")]) == (7.5,)
    assert figures.worst(spec, [(7.5, "mV"), (3.0, "mV")]) == (7.5,)


def test_lone_min_takes_smallest_in_either_order():
    spec = {"name": "margin", "min": 45}
    assert figures.worst(spec, [(77.5, "deg"), (56.3, "deg")]) == (56.3,)
    assert figures.worst(spec, [(56.3, "deg"), (77.5, "deg")]) == (56.3,)


def test_two_sided_row_gives_range():
    spec = {"name": "amplitude", "min": 0.4, "max": 0.7}
    assert figures.worst(spec, [(0.655, "Vpp"), (0.519, "Vpp")]) == (0.519, 0.655)


def test_row_without_limit_fails():
    with pytest.raises(ValueError):
        figures.worst({"name": "loose"}, [(1.0, "")])


def test_values_grouped_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "tia_thd,ff_hot code=0,-48.6,dBc,schematic\n"
                    "tia_thd,ff_hot code=15,-55.7,dBc,schematic\n"
                    "tia_thd,tt code=0,-50.0,dBc,schematic\n")
    values = figures.load_values(path)
    assert [value for value, _ in values["tia_thd"]["ff_hot"]] == [-48.6, -55.7]
    assert figures.worst({"name": "tia_thd", "max": -40}, values["tia_thd"]["ff_hot"]) == (-48.6,)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row;where;value\ntia_thd;tt;-50\n")
    with pytest.raises(ValueError):
        figures.load_values(path)


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\ntia_thd,nokit_corner,-50,dBc\n")
    with pytest.raises(ValueError):
        figures.load_values(path)
