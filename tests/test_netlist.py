# Deck flattening

import os
import shutil

import pytest

from measure import MeasureError
from measure.netlist import Deck
from synthetic import CASES


def by_path(instances):
    return {instance.path: instance for instance in instances}


def test_stress_case_flattens_with_ports_and_globals():
    found = by_path(Deck(os.path.join(CASES, "stress_deck.sp")).flatten())
    assert sorted(found) == ["xdut.xbias", "xdut.xinner.xload", "xdut.xinner.xq1", "xdut.xmn", "xdut.xmp"]

    # Ports take the parent's nets, ground stays 0 and globals keep their names
    assert found["xdut.xmn"].nodes == ["xdut.mid", "in", "0", "0"]
    assert found["xdut.xmn"].cell == "sg13_lv_nmos"
    assert found["xdut.xmp"].nodes == ["xdut.mid", "in", "vdd", "vdd"]
    assert found["xdut.xinner.xq1"].nodes == ["vdd_global", "xdut.mid", "out", "0"]
    assert found["xdut.xinner.xq1"].cell == "npn13g2"
    assert found["xdut.xbias"].nodes == ["vdd_global", "xdut.mid", "0"]


def test_listed_cell_is_a_leaf_even_when_defined():
    found = by_path(Deck(os.path.join(CASES, "stress_deck.sp")).flatten({"follower"}))
    assert found["xdut.xinner"].cell == "follower"
    assert found["xdut.xinner"].nodes == ["xdut.mid", "out", "0"]
    assert "xdut.xinner.xq1" not in found


def test_primitive_devices_are_kept(tmp_path):
    (tmp_path / "deck.sp").write_text("primitives\nm1 d g s b nmodel w=1u l=1u\nq1 c b e qmodel 2\n.end\n")
    found = by_path(Deck(str(tmp_path / "deck.sp")).flatten())
    assert found["m1"].nodes == ["d", "g", "s", "b"] and found["m1"].cell == "nmodel"
    assert found["q1"].nodes == ["c", "b", "e"] and found["q1"].cell == "qmodel"


def test_control_section_is_not_read(tmp_path):
    (tmp_path / "deck.sp").write_text("control\n.control\nmeas tran x find v(a) at=1n\n.endc\nxm a b c d sg13_lv_nmos w=1u\n.end\n")
    assert list(by_path(Deck(str(tmp_path / "deck.sp")).flatten())) == ["xm"]


def test_port_count_mismatch_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("ports\n.subckt two a b\nxm a b a b sg13_lv_nmos\n.ends\nx1 n1 two\n.end\n")
    with pytest.raises(MeasureError, match="1 nodes for the 2 ports"):
        Deck(str(tmp_path / "deck.sp")).flatten()


def test_missing_include_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "stress_deck.sp"), tmp_path)
    with pytest.raises(MeasureError, match="cannot read .*stress_cells.spice"):
        Deck(str(tmp_path / "stress_deck.sp"))


def test_unterminated_subcircuit_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("open\n.subckt one a\nxm a a a a sg13_lv_nmos\n.end\n")
    with pytest.raises(MeasureError, match="has no .ends"):
        Deck(str(tmp_path / "deck.sp"))
