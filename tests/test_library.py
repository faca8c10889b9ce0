import shutil

import pytest

from quiet_canary import library, verilog
from quiet_canary.cells import CELLS, CellSpec
from quiet_canary.netlist import SynthError
from quiet_canary.rules import PROJECT

INVERTER = next(spec for spec in CELLS if spec.name == "qu_hv_inv_1")


def test_verilog_function():
    text = verilog.module(INVERTER, "test")
    assert "module qu_hv_inv_1 (A, Y, VDD, VSS);" in text
    assert "  assign Y = ~A;" in text


def test_verilog_unknown_operator():
    with pytest.raises(ValueError, match="operator"):
        verilog.module(CellSpec("qu_hv_x", "CORE", {"A": "input", "Y": "output"}, {"Y": "A => B"}), "test")


def test_inverter_builds_from_its_netlist(tmp_path):
    (tmp_path / "cdl").mkdir()
    shutil.copy(PROJECT / "cdl" / "qu_hv_inv_1.cdl", tmp_path / "cdl")
    library.build(tmp_path, cells=["qu_hv_inv_1"])
    assert (tmp_path / "sticks" / "qu_hv_inv_1.stick").read_text() == \
        (PROJECT / "sticks" / "qu_hv_inv_1.stick").read_text()
    lef = (tmp_path / "lef" / "qu_hv_inv_1.lef").read_text()
    assert "SIZE 1.44 BY 5.88 ;" in lef
    assert "PIN A\n    DIRECTION INPUT ;" in lef and "PIN Y\n    DIRECTION OUTPUT ;" in lef


def test_missing_netlist_names_the_cell(tmp_path):
    with pytest.raises(SynthError, match="qu_hv_inv_1: .*qu_hv_inv_1.cdl not found"):
        library.build(tmp_path, cells=["qu_hv_inv_1"])
