import json

import pytest

from quiet_canary.block import platform, report
from quiet_canary.rules import PROJECT

CASES = PROJECT / "tests" / "cases" / "block"


@pytest.fixture
def sta_text():
    return (CASES / "sta_typ.txt").read_text()


def test_sta_output(sta_text):
    found = report.parse_sta(sta_text)
    assert found["setup"] == pytest.approx(6.203) and found["hold"] == pytest.approx(0.124)
    assert len(found["violators"]["max slew"]) == 15
    assert [pin for pin, _, _ in found["violators"]["max capacitance"]] == ["u_rstsync/Q", "clk"]


def test_sta_no_violator_sections(sta_text):
    text = sta_text.split("max slew")[0]
    assert report.parse_sta(text)["violators"] == {"max slew": [], "max capacitance": []}


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("worst slack min 0.124\n", ""), "no worst min slack"),
    (lambda t: t.replace("worst slack max 6.203", "worst slack max six"), "is not a number"),
    (lambda t: t.replace("worst slack max 6.203", "worst slack max 1e+30"), "unbounded"),
    (lambda t: t + "worst slack max 6.203\n", "given twice"),
    (lambda t: "Error: qu_hv_central.v line 3, syntax error\n" + t, "OpenSTA reported an error"),
    (lambda t: "", "no worst max slack"),
    (lambda t: t.replace("u_rstsync/Q                             0.07    0.19   -0.12 (VIOLATED)",
                         "u_rstsync/Q   0.07 (VIOLATED)"), "unread line in the max capacitance section"),
    (lambda t: t.replace("0.07    0.19   -0.12 (VIOLATED)", "0.07    n/a   -0.12 (VIOLATED)"),
     "unread figure in the max capacitance section"),
])
def test_sta_bad_output(sta_text, edit, message):
    with pytest.raises(report.ReportError, match=message):
        report.parse_sta(edit(sta_text))


def test_worst_over_in_both_orders():
    small, large = ("a/RESET_N", 2.5, 2.6), ("b/RESET_N", 2.5, 4.0)
    assert report.worst_over([small, large]) == large
    assert report.worst_over([large, small]) == large
    assert report.worst_over([]) is None


DEF = """COMPONENTS 3 ;
    - TAP_1 qu_hv_tap + SOURCE DIST + PLACED ( 0 0 ) N ;
    - FILLER_0_1 qu_hv_fill_2 + SOURCE DIST + PLACED ( 1440 0 ) N ;
    - _12_ qu_hv_inv_1 + PLACED ( 2400 0 ) N ;
END COMPONENTS
"""


def test_components():
    assert report.components(DEF) == {"qu_hv_tap": 1, "qu_hv_fill_2": 1, "qu_hv_inv_1": 1}


def test_components_count_mismatch():
    with pytest.raises(report.ReportError, match="declares 4 components and lists 3"):
        report.components(DEF.replace("COMPONENTS 3", "COMPONENTS 4"))


def test_components_missing_section():
    with pytest.raises(report.ReportError, match="no COMPONENTS"):
        report.components("DESIGN qu_hv_central ;\n")


def test_utilisation_leaves_fillers_out():
    sizes = report.lef_sizes(PROJECT / "lef")
    area, util = report.utilisation(report.components(DEF), sizes, 100.0)
    assert area == pytest.approx((1.44 + 1.44) * 5.88)
    assert util == pytest.approx(area / 100.0)


def test_utilisation_unknown_master():
    with pytest.raises(report.ReportError, match="no LEF size for sg13g2_inv_1"):
        report.utilisation({"sg13g2_inv_1": 1}, report.lef_sizes(PROJECT / "lef"), 100.0)


def test_flow_seconds(tmp_path):
    (tmp_path / "1_synth.log").write_text("Elapsed time: 0:01.50[h:]min:sec. CPU time\n")
    (tmp_path / "5_2_route.log").write_text("Elapsed time: 1:02:03.00[h:]min:sec.\n")
    assert report.flow_seconds(tmp_path) == pytest.approx(1.5 + 3723.0)


def test_flow_seconds_unreadable(tmp_path):
    (tmp_path / "5_2_route.log").write_text("killed\n")
    with pytest.raises(report.ReportError, match="no elapsed time"):
        report.flow_seconds(tmp_path)
    with pytest.raises(report.ReportError, match="no flow logs"):
        report.flow_seconds(tmp_path / "absent")


def test_missing_block(tmp_path):
    with pytest.raises(report.ReportError, match="6_final.def not found"):
        report.write(tmp_path)


def test_area_agreement_limit():
    assert report.agree(1004.9, 1000.0) and report.agree(995.1, 1000.0)
    assert not report.agree(1005.1, 1000.0) and not report.agree(994.9, 1000.0)


def fake_block(tmp_path, taps, fills):
    results = tmp_path / "block/results/qu_hv/central/base"
    logs = tmp_path / "block/logs/qu_hv/central/base"
    results.mkdir(parents=True)
    logs.mkdir(parents=True)
    (results / "6_final.def").write_text(DEF)
    (tmp_path / "platform/lef").mkdir(parents=True)
    (tmp_path / "platform/lef/qu_hv.lef").write_text(platform.merge_lef(sorted((PROJECT / "lef").glob("*.lef"))))
    metrics = {"finish__design__die__area": 400.0, "finish__design__core__area": 100.0,
               "finish__design__instance__area__stdcell": 16.9344,
               "finish__design__instance__utilization__stdcell": 0.169344,
               "finish__design__instance__count__class:tap_cell": taps,
               "finish__design__instance__count__class:fill_cell": fills}
    (logs / "6_report.json").write_text(json.dumps(metrics))


@pytest.mark.parametrize("taps, fills, message", [
    (2, 1, "holds 1 tap_cell instances and the flow counts 2"),
    (1, 0, "holds 1 fill_cell instances and the flow counts 0"),
])
def test_physical_cell_counts_disagree(tmp_path, taps, fills, message):
    fake_block(tmp_path, taps, fills)
    with pytest.raises(report.ReportError, match=message):
        report.write(tmp_path)


def test_counts_agree_then_timing_needs_the_netlist(tmp_path):
    fake_block(tmp_path, 1, 1)
    with pytest.raises(report.ReportError, match="6_final.v not found"):
        report.write(tmp_path)
