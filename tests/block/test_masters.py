import re

import pytest

from quiet_canary.block import masters
from quiet_canary.cells import CELLS
from quiet_canary.rules import PROJECT

CASES = PROJECT / "tests" / "cases" / "block"


ROUTED = (CASES / "routed.v").read_text()
REGISTER = "qu_hv_dfrbp_1 \\q$_DFF_PN0_"
EDITS = {
    "canary_register": (REGISTER, "qu_hv_canary_h1_g01 \\q$_DFF_PN0_"),
    "rstsync_register": (REGISTER, "qu_hv_rstsync_1 \\q$_DFF_PN0_"),
    "master_changed": ("qu_hv_canary_h1_g05 u_canary", "qu_hv_canary_h1_g10 u_canary"),
    "renamed": ("qu_hv_canary_h1_g05 u_canary", "qu_hv_canary_h1_g05 u_canary_1"),
    "no_register": (REGISTER + "  (.D(_0_),\n    .CLK(clk), .RESET_N(rst_sync_n), .Q(q));\n", ""),
    "unknown_master": ("qu_hv_inv_1 _1_", "sg13g2_inv_1 _1_"),
    "cut": ("endmodule", ""),
}


def edited(name):
    old, new = EDITS[name]
    assert old in ROUTED
    return ROUTED.replace(old, new)


def run(netlist, rtl="rtl.v", top="top"):
    text = ROUTED if netlist == "routed.v" else edited(netlist)
    return masters.check((CASES / rtl).read_text(), text, top)


def test_named_instances_of_the_rtl():
    found = masters.named((CASES / "rtl.v").read_text(), "top")
    assert found == {"u_sync": "qu_hv_rstsync_1", "u_canary": "qu_hv_canary_h1_g05"}


def test_good_netlist():
    assert run("routed.v") == ([], 1)


def test_escaped_names_lose_the_backslash():
    assert "q$_DFF_PN0_" in masters.routed((CASES / "routed.v").read_text(), "top")


@pytest.mark.parametrize("netlist, message", [
    ("canary_register", r"inferred register q\$_DFF_PN0_ is qu_hv_canary_h1_g01"),
    ("rstsync_register", r"inferred register q\$_DFF_PN0_ is qu_hv_rstsync_1"),
    ("master_changed", "named instance u_canary is qu_hv_canary_h1_g10, not qu_hv_canary_h1_g05"),
    ("renamed", "named instance u_canary .* is missing after routing"),
    ("no_register", "no inferred register"),
])
def test_bad_netlist(netlist, message):
    problems, _ = run(netlist)
    assert any(re.search(message, problem) for problem in problems), problems


@pytest.mark.parametrize("netlist, message", [
    ("unknown_master", "unknown master sg13g2_inv_1"),
    ("cut", "no whole module top"),
])
def test_unreadable_netlist(netlist, message):
    with pytest.raises(masters.MasterError, match=message):
        run(netlist)


def test_wrong_top():
    with pytest.raises(masters.MasterError, match="RTL: no whole module nokit_top"):
        run("routed.v", top="nokit_top")


def test_missing_files(tmp_path):
    assert masters.main(["masters", str(tmp_path / "absent.v"), str(CASES / "routed.v"), "top"]) == 1
    assert masters.main(["masters", str(CASES / "rtl.v"), str(tmp_path / "absent.v"), "top"]) == 1


def test_main_fails_on_a_problem():
    assert masters.main(["masters", str(CASES / "rtl.v"), str(CASES / "master_changed"), "top"]) == 1
    assert masters.main(["masters", str(CASES / "rtl.v"), str(CASES / "routed.v"), "top"]) == 0


def test_rtl_naming_a_kit_cell(tmp_path):
    rtl = (CASES / "rtl.v").read_text().replace("qu_hv_rstsync_1 u_sync", "sg13g2_dfrbp_1 u_sync")
    with pytest.raises(masters.MasterError, match="u_sync is of sg13g2_dfrbp_1"):
        masters.check(rtl, (CASES / "routed.v").read_text(), "top")


def test_central_block_names_every_gate():
    found = set(masters.named((PROJECT / "block" / "central.v").read_text(), "qu_hv_central").values())
    inferred = {"qu_hv_dfrbp_1", "qu_hv_inv_1"}
    row = {spec.name for spec in CELLS if spec.lef_class.split()[-1] not in ("WELLTAP", "SPACER")}
    assert row - inferred <= found
    assert not found & inferred
