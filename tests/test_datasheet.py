# Datasheet table tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

from datasheet import load_values, met, worst  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_values_by_corner():
    values = load_values(os.path.join(CASES, "values_short.csv"))
    assert values["bw"] == {"tt": [2.9], "ss_hot": [2.2, 1.5]}
    assert values["cmp_offset"]["ss_hot"] == [-1.5, 1.7]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_limit(order):
    assert worst({"min": 1.4}, [2.2, 1.5][::order]) == 1.5
    assert worst({"max": 5}, [-3.0, 2.0][::order]) == 2.0
    assert worst({"min": 1, "max": 62}, [30, 24][::order]) == (24, 30)
    assert worst({}, [-3.0, 2.0][::order]) == -3.0


def test_met_needs_every_value():
    assert met({"min": 1.4}, [2.2, 1.5])
    assert not met({"min": 1.4}, [2.2, 1.3])
    assert not met({"max": 5}, [4.0, 5.5])


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nbw,tt,two,GHz,schematic\n")
    with pytest.raises(MeasureError):
        load_values(str(path))
    path.write_text("row,where,value,unit,netlist\nbw,typical,2.0,GHz,schematic\n")
    with pytest.raises(MeasureError):
        load_values(str(path))
    with pytest.raises(MeasureError):
        load_values(str(tmp_path / "missing.csv"))
