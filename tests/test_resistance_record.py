# Resistance record's npn wiring

import pytest

from scripts import resistance_record
from scripts.spicerun import RunError

UNITS = ["X1 out in vss vss npn13g2 nx=2", "X2 outr inr vss vss npn13g2 nx=2"] * 4
PARALLEL = {(stage, part): 0.5 for stage in ("main", "replica") for part in ("emitter", "base", "collector")}


def write(tmp_path, lines):
    path = tmp_path / "core.spice"
    path.write_text("\n".join([".subckt tia_core in out inr outr vss", *lines, "X9 vss vss vss vss npn13g2 nx=2",
                               "Rw1 out out__a 1.5", ".ends tia_core"]))
    return path


def test_each_stage_moves_behind_its_wiring(tmp_path):
    target = resistance_record.with_npn_wiring(write(tmp_path, UNITS), tmp_path / "wired.spice", PARALLEL)
    text = target.read_text()
    assert text.count("wire_c_main wire_b_main wire_e_main vss npn13g2") == 4
    assert text.count("wire_c_replica wire_b_replica wire_e_replica vss npn13g2") == 4
    assert "Rwire_e_main wire_e_main vss 0.5000" in text
    assert "Rwire_b_replica wire_b_replica inr 0.5000" in text
    assert "X9 vss vss vss vss npn13g2" in text


def test_a_missing_unit_fails(tmp_path):
    with pytest.raises(RunError, match="3 main"):
        resistance_record.with_npn_wiring(write(tmp_path, UNITS[1:]), tmp_path / "wired.spice", PARALLEL)
