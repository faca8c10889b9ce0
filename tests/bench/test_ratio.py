import re

import pytest

from quiet_canary.bench import ratio
from quiet_canary.bench.ratio import BenchError, Point

from conftest import CASES

RATIO = CASES / "ratio"
NETLIST = RATIO / "qu_hv_inv_1.cdl"
CHAIN = ["tplh_wp112", "tphl_wp112", "tplh_wp119", "tphl_wp119"]


def point(width, mean, vm, fingers=1):
    return Point(width, fingers, vm=vm, tplh=mean, tphl=mean)


# NETLIST
def test_cell_reads():
    cell = ratio.read_cell(NETLIST)
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert (cell.nmos_width, cell.pmos_width, cell.length) == (0.74, 1.12, 0.45)


def test_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="netlist: .*not found"):
        ratio.read_cell(tmp_path / "qu_hv_inv_1.cdl")


def test_third_device():
    with pytest.raises(BenchError, match="not one sg13_hv_nmos and one sg13_hv_pmos"):
        ratio.read_cell(RATIO / "three_devices.cdl")


def test_variant_changes_only_the_p_device():
    cell = ratio.read_cell(NETLIST)
    assert ratio.variant(cell, 2.22, 2).splitlines() == [
        ".SUBCKT qu_hv_inv_1_wp222 A Y VDD VSS",
        "xmp Y A VDD VDD sg13_hv_pmos w='2.22u' l='0.45u' ng='2' m='1'",
        "xmn Y A VSS VSS sg13_hv_nmos w='0.74u' l='0.45u' ng='1' m='1'",
        ".ENDS",
    ]


def test_folding():
    assert [ratio.fingers(width, 1.19) for width in (1.12, 1.19, 1.48, 2.22, 2.69)] == [1, 1, 2, 2, 3]


# PARSERS
def test_measures_read():
    values = ratio.measures((RATIO / "fo4.out").read_text(), CHAIN, "fo4")
    assert values["tplh_wp119"] == pytest.approx(181.698e-12)
    assert values["tphl_wp112"] == pytest.approx(130.7368e-12)


@pytest.mark.parametrize("case, message", [
    ("fo4_missing.out", "fo4: tphl_wp119 not printed"),
    ("fo4_failed.out", "fo4: tphl_wp119 failed"),
    ("fo4_garbled.out", "fo4: tphl_wp119 printed as '1.3302.92e-10'"),
])
def test_measure_missing_failed_or_garbled(case, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        ratio.measures((RATIO / case).read_text(), CHAIN, "fo4")


def test_printed_twice():
    text = (RATIO / "fo4.out").read_text()
    with pytest.raises(BenchError, match="tplh_wp112 printed 2 times"):
        ratio.measures(text + text, CHAIN, "fo4")


def test_op_prints_read():
    values = ratio.measures((RATIO / "op.out").read_text(), ["v(m_wp112)", "v(m_wp119)"], "op")
    assert values == {"v(m_wp112)": 1.419534, "v(m_wp119)": 1.436515}


def test_sweep_and_switching():
    curves = ratio.sweep((RATIO / "dc.txt").read_text(), ["v(y_wp112)", "v(y_wp119)"], 5, "dc")
    assert ratio.switching(*curves["v(y_wp112)"], "dc", "VM of wp112") == pytest.approx(1.425)
    assert ratio.switching(*curves["v(y_wp119)"], "dc", "VM of wp119") == pytest.approx(1.44375)


def test_garbled_sweep():
    with pytest.raises(BenchError, match="dc: sweep line 4 is garbled"):
        ratio.sweep((RATIO / "dc_garbled.txt").read_text(), ["v(y_wp112)", "v(y_wp119)"], 5, "dc")


def test_short_sweep():
    with pytest.raises(BenchError, match="holds 5 points, not 3301"):
        ratio.sweep((RATIO / "dc.txt").read_text(), ["v(y_wp112)", "v(y_wp119)"], 3301, "dc")


def test_sweep_of_other_nodes():
    with pytest.raises(BenchError, match="sweep header"):
        ratio.sweep((RATIO / "dc.txt").read_text(), ["v(y_wp119)", "v(y_wp112)"], 5, "dc")


def test_no_crossing():
    curves = ratio.sweep((RATIO / "dc_no_crossing.txt").read_text(), ["v(y_wp112)"], 4, "dc")
    with pytest.raises(BenchError, match="dc: VM of wp112 crosses Vout = Vin 0 times"):
        ratio.switching(*curves["v(y_wp112)"], "dc", "VM of wp112")


# CHOICE
def test_least_delay_in_both_orders():
    fast, slow = point(0.93, 150e-12, 1.30), point(1.12, 170e-12, 1.42)
    assert ratio.choose([fast, slow], 1.19) is fast
    assert ratio.choose([slow, fast], 1.19) is fast


def test_folded_width_not_chosen():
    folded, unfolded = point(1.48, 150e-12, 1.50, 2), point(1.12, 170e-12, 1.42)
    assert ratio.choose([folded, unfolded], 1.19) is unfolded
    with pytest.raises(BenchError, match="no swept Wp fits"):
        ratio.choose([folded], 1.19)


def test_tie_band():
    fast = point(0.93, 157e-12, 1.37)
    inside = point(1.19, 157e-12 * (1 + ratio.TIE) * 0.999, 1.44)
    past = point(1.19, 157e-12 * (1 + ratio.TIE) * 1.001, 1.44)
    assert ratio.choose([fast, inside], 1.19) is inside
    assert ratio.choose([inside, fast], 1.19) is inside
    assert ratio.choose([fast, past], 1.19) is fast
    assert ratio.choose([past, fast], 1.19) is fast


# CROSS-CHECKS
def test_vm_bound():
    bound = ratio.VM_BOUND
    assert ratio.check_vm("op", "VM", 1.4365 + bound * 0.99, 1.4365) < bound
    with pytest.raises(BenchError, match="op: VM .* past 2 mV"):
        ratio.check_vm("op", "VM", 1.4365 - bound * 1.01, 1.4365)


def test_delay_bound():
    bound = ratio.DELAY_BOUND
    assert ratio.check_delay("ring", "mean delay", 157e-12 * (1 + bound * 0.99), 157e-12) < bound
    with pytest.raises(BenchError, match="ring: mean delay .* past 2%"):
        ratio.check_delay("ring", "mean delay", 157e-12 * (1 - bound * 1.01), 157e-12)


def test_swapped_edges_and_double_delay_fail():
    chain = Point(2.69, 3, vm=1.68, tplh=172.7e-12, tphl=180.1e-12, vm_op=1.68,
                  ring_period=14 * 176.4e-12, ring_tplh=172.7e-12, ring_tphl=180.1e-12)
    assert max(ratio.cross_check(chain)) < ratio.DELAY_BOUND
    swapped = Point(**{**chain.__dict__, "ring_tplh": 180.1e-12, "ring_tphl": 172.7e-12})
    with pytest.raises(BenchError, match="ring_wp269: tpLH"):
        ratio.cross_check(swapped)
    doubled = Point(**{**chain.__dict__, "ring_period": 2 * chain.ring_period})
    with pytest.raises(BenchError, match="ring_wp269: mean delay"):
        ratio.cross_check(doubled)


# NGSPICE
def test_dc_and_op_runs_agree(tmp_path):
    cell = ratio.read_cell(NETLIST)
    points = [Point(1.12, 1)]
    outputs = ratio.simulate_all([ratio.Run("dc", ratio.dc_deck(cell, points), "dc.txt"),
                                  ratio.Run("op", ratio.op_deck(cell, points))], tmp_path)
    curves = ratio.sweep(outputs["dc"][1], ["v(y_wp112)"], round(ratio.VDD / ratio.DC_STEP) + 1, "dc")
    vm = ratio.switching(*curves["v(y_wp112)"], "dc", "VM of wp112")
    held = ratio.measures(outputs["op"][0], ["v(m_wp112)"], "op")["v(m_wp112)"]
    assert 1.3 < vm < 1.6
    assert ratio.check_vm("op", "VM of wp112", held, vm) < 1e-4


def test_ngspice_error(tmp_path):
    cell = ratio.read_cell(NETLIST)
    deck = ratio.op_deck(cell, [Point(1.12, 1)]).replace("sg13_hv_nmos", "sg13_hv_nmoz")
    with pytest.raises(BenchError, match="op: ngspice exited with 1"):
        ratio.simulate_all([ratio.Run("op", deck)], tmp_path)


def test_wrong_kit(monkeypatch, tmp_path):
    monkeypatch.setattr(ratio, "KIT", "nokit")
    with pytest.raises(BenchError, match="kit: .*nokit.* not found"):
        ratio.simulate_all([ratio.Run("op", "")], tmp_path)
