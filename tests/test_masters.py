import re

import pytest

from quiet_canary.block import masters
from quiet_canary.rules import PROJECT

CASES = PROJECT / "tests" / "cases" / "block"


def run(netlist, rtl="rtl.v", top="top"):
    return masters.check((CASES / rtl).read_text(), (CASES / netlist).read_text(), top)


def test_named_instances_of_the_rtl():
    found = masters.named((CASES / "rtl.v").read_text(), "top")
    assert found == {"u_sync": "qu_hv_rstsync_1", "u_canary": "qu_hv_canary_h1_g05"}


def test_good_netlist():
    assert run("routed.v") == ([], 1)


def test_escaped_names_lose_the_backslash():
    assert "q$_DFF_PN0_" in masters.routed((CASES / "routed.v").read_text(), "top")


@pytest.mark.parametrize("netlist, message", [
    ("routed_canary_register.v", r"inferred register q\$_DFF_PN0_ is qu_hv_canary_h1_g01"),
    ("routed_rstsync_register.v", r"inferred register q\$_DFF_PN0_ is qu_hv_rstsync_1"),
    ("routed_master_changed.v", "named instance u_canary is qu_hv_canary_h1_g10, not qu_hv_canary_h1_g05"),
    ("routed_renamed.v", "named instance u_canary .* is missing after routing"),
    ("routed_no_register.v", "no inferred register"),
])
def test_bad_netlist(netlist, message):
    problems, _ = run(netlist)
    assert any(re.search(message, problem) for problem in problems), problems


@pytest.mark.parametrize("netlist, message", [
    ("routed_unknown_master.v", "unknown master sg13g2_inv_1"),
    ("routed_cut.v", "no whole module top"),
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
    assert masters.main(["masters", str(CASES / "rtl.v"), str(CASES / "routed_master_changed.v"), "top"]) == 1
    assert masters.main(["masters", str(CASES / "rtl.v"), str(CASES / "routed.v"), "top"]) == 0


def test_rtl_naming_a_kit_cell(tmp_path):
    rtl = (CASES / "rtl.v").read_text().replace("qu_hv_rstsync_1 u_sync", "sg13g2_dfrbp_1 u_sync")
    with pytest.raises(masters.MasterError, match="u_sync is of sg13g2_dfrbp_1"):
        masters.check(rtl, (CASES / "routed.v").read_text(), "top")
