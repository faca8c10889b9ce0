import pytest

from quiet_canary import netlist, strips, template
from quiet_canary.netlist import SynthError
from quiet_canary.strips import Finger, Pair

from conftest import CASES


@pytest.fixture(scope="module")
def row(kit_rules):
    return template.compute(kit_rules, template.load_inputs())


def finger(name, kind, left, gate, right):
    return Finger(name, name, kind, left, gate, right, 1.0, 0.45)


def test_fold_wide_device(row):
    cell = netlist.read(CASES / "netlist" / "wide.cdl")
    fingers = [f for f in strips.fold(cell, row) if f.device == "mp"]
    assert [f.name for f in fingers] == ["mp_f0", "mp_f1"]
    assert all(f.width <= row.pmos_max for f in fingers)
    assert sum(f.width for f in fingers) == pytest.approx(2.24, abs=2 * row.rules.grid)
    assert (fingers[0].left, fingers[0].right) == (fingers[1].right, fingers[1].left)


def test_fold_keeps_a_device_at_the_strip_limit(row):
    text = (f".SUBCKT c A Y VDD VSS\nxmn Y A VSS VSS sg13_hv_nmos w='{row.nmos_max}u' l='0.45u'\n"
            f"xmp Y A VDD VDD sg13_hv_pmos w='{round(row.pmos_max + row.rules.grid, 3)}u' l='0.45u'\n.ENDS\n")
    fingers = strips.fold(netlist.parse(text), row)
    assert [f.name for f in fingers] == ["mn", "mp_f0", "mp_f1"]


def test_pair_by_gate_net():
    pairs = strips.pair([finger("mpb", "pmos", "Y", "B", "VDD"), finger("mna", "nmos", "Y", "A", "m"),
                         finger("mpa", "pmos", "Y", "A", "VDD"), finger("mnx", "nmos", "m", "X", "VSS")])
    assert [(p.p and p.p.name, p.n and p.n.name) for p in pairs] == [
        ("mpa", "mna"), ("mpb", None), (None, "mnx")]


def nand_pairs():
    return strips.pair([finger("mpa", "pmos", "Y", "A", "VDD"), finger("mpb", "pmos", "Y", "B", "VDD"),
                        finger("mna", "nmos", "Y", "A", "m"), finger("mnb", "nmos", "m", "B", "VSS")])


def test_exact_order_shares_every_diffusion():
    order = strips.order_exact(nand_pairs())
    assert strips.breaks(order) == 0


def test_exact_order_gives_up_past_its_count_limit():
    assert strips.order_exact(nand_pairs(), limit=1) is None
    assert strips.order_exact(nand_pairs(), limit=100) is not None


def test_greedy_fallback_is_deterministic():
    first = strips.order(nand_pairs(), limit=1)
    second = strips.order(list(reversed(nand_pairs())), limit=1)
    assert first == second
    assert strips.breaks(first) == strips.breaks(strips.order_greedy(nand_pairs()))


def test_breaks_counts_each_strip():
    a = Pair(finger("p1", "pmos", "x", "A", "y"), finger("n1", "nmos", "x", "A", "y"))
    b = Pair(finger("p2", "pmos", "z", "B", "w"), finger("n2", "nmos", "y", "B", "w"))
    assert strips.breaks([a, b]) == 1
    assert strips.breaks([b, a]) == 2


def test_nothing_to_order():
    with pytest.raises(SynthError, match="no transistor"):
        strips.order([])
