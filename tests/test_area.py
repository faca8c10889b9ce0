import pytest

from quiet_canary import area
from quiet_canary.rules import RuleError

from conftest import CASES

LEF = CASES / "area" / "cells.lef"


def test_size_of_one_macro():
    assert area.read(LEF, "qu_hv_small") == (1.44, 5.88)


@pytest.mark.parametrize("cell, message", [
    ("qu_hv_missing", "no MACRO"),
    ("qu_hv_garbled", "not a pair of numbers"),
    ("qu_hv_twice", "2 SIZE lines"),
    ("qu_hv_nosize", "0 SIZE lines"),
])
def test_bad_macro_fails(cell, message):
    with pytest.raises(RuleError, match=message):
        area.read(LEF, cell)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(RuleError, match="not found"):
        area.read(tmp_path / "none.lef", "qu_hv_small")


def test_ratio_against_the_reference(tmp_path):
    (tmp_path / "qu_hv_inv_1.lef").write_text("MACRO qu_hv_inv_1\n  SIZE 1.44 BY 5.88 ;\nEND qu_hv_inv_1\n")
    (tmp_path / "qu_hv_dfrbp_1.lef").write_text("MACRO qu_hv_dfrbp_1\n  SIZE 16.32 BY 5.88 ;\nEND qu_hv_dfrbp_1\n")
    (tmp_path / "qu_hv_rstsync_1.lef").write_text("MACRO qu_hv_rstsync_1\n  SIZE 27.36 BY 5.88 ;\nEND qu_hv_rstsync_1\n")
    for cell in area.CELLS[3:]:
        (tmp_path / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE 34.56 BY 5.88 ;\nEND {cell}\n")
    kit = tmp_path / "kit.lef"
    kit.write_text("MACRO sg13g2_dfrbp_1\n  SIZE 13.92 BY 3.78 ;\nEND sg13g2_dfrbp_1\n")
    text = area.report(tmp_path, kit)

    # 16.32 x 5.88 = 95.96 um2 against 13.92 x 3.78 = 52.62 um2
    assert "| qu_hv_dfrbp_1 | 16.32 x 5.88 | 95.96 | 1.824 |" in text
    assert "| qu_hv_rstsync_1 | 27.36 x 5.88 | 160.88 | 3.057 |" in text
