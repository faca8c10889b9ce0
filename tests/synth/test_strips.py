import pytest

from quiet_canary import template
from quiet_canary.synth import netlist, strips
from quiet_canary.synth.netlist import SynthError
from quiet_canary.synth.strips import Finger, Pair

from conftest import CASES

ORDERS = CASES / "order"
XOR2_VISITS = 16865  # visits the XOR2 search takes to finish, found by bisecting the limit


@pytest.fixture(scope="module")
def row(kit_rules):
    return template.compute(kit_rules, template.load_inputs())


def finger(name, kind, left, gate, right):
    return Finger(name, name, kind, left, gate, right, 1.0, 0.45)


def names(pairs):
    return [(p.p and p.p.name, p.n and p.n.name) for p in pairs]


def pairs_of(case, row):
    return strips.pair(strips.fold(netlist.read(ORDERS / f"{case}.cdl"), row))


# FOLDING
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


@pytest.mark.parametrize("width, widths", [(2.425, [0.81, 0.81, 0.805]), (2.42, [0.81, 0.805, 0.805])])
def test_fold_keeps_the_whole_width_on_the_grid(row, width, widths):
    text = (f".SUBCKT c A Y VDD VSS\nxmn Y A VSS VSS sg13_hv_nmos w='{width}u' l='0.45u'\n"
            f"xmp Y A VDD VDD sg13_hv_pmos w='1.19u' l='0.45u'\n.ENDS\n")
    fingers = [f for f in strips.fold(netlist.parse(text), row) if f.device == "mn"]
    assert [f.width for f in fingers] == widths
    assert sum(widths) == pytest.approx(width, abs=1e-9)


def test_fold_refuses_a_width_off_the_grid(row):
    text = (".SUBCKT c A Y VDD VSS\nxmn Y A VSS VSS sg13_hv_nmos w='1.612u' l='0.45u'\n"
            "xmp Y A VDD VDD sg13_hv_pmos w='1.19u' l='0.45u'\n.ENDS\n")
    with pytest.raises(SynthError, match="c: device mn: W = 1.612 um is not on the 0.005 um grid"):
        strips.fold(netlist.parse(text), row)


# PAIRING
def test_pair_by_gate_net():
    pairs = strips.pair([finger("mpb", "pmos", "Y", "B", "VDD"), finger("mna", "nmos", "Y", "A", "m"),
                         finger("mpa", "pmos", "Y", "A", "VDD"), finger("mnx", "nmos", "m", "X", "VSS")])
    assert names(pairs) == [(None, "mnx"), ("mpa", "mna"), ("mpb", None)]


@pytest.mark.parametrize("backwards", [False, True])
def test_pair_shared_diffusion_before_name(backwards):
    fingers = [finger("mp1", "pmos", "Y", "A", "VDD"), finger("mp2", "pmos", "x", "A", "VDD"),
               finger("mn1", "nmos", "x", "A", "VSS")]
    pairs = strips.pair(fingers[::-1] if backwards else fingers)
    assert names(pairs) == [("mp1", None), ("mp2", "mn1")]


def test_split_pairs_fingers_left_alone_on_different_gates(row):
    fingers = strips.fold(netlist.read(CASES / "netlist" / "split.cdl"), row)
    plain, split = strips.pair(fingers), strips.pair(fingers, split=True)
    assert names(plain) == [(None, "mnb_f1"), ("mpa_f0", "mna"), ("mpa_f1", None), ("mpb", "mnb_f0")]
    assert names(split) == [("mpa_f0", "mna"), ("mpa_f1", "mnb_f1"), ("mpb", "mnb_f0")]
    assert [strips.is_split(item) for item in split] == [False, True, False]


@pytest.mark.parametrize("p, n, paired", [
    (("VDD", "A", "x"), ("VSS", "B", "Y"), True),
    (("VDD", "A", "x"), ("VSS", "x", "Y"), False),
    (("VDD", "A", "x"), ("A", "B", "VSS"), False),
])
def test_split_never_pairs_gates_that_must_cross(p, n, paired):
    pairs = strips.pair([finger("mp", "pmos", *p), finger("mn", "nmos", *n)], split=True)
    assert names(pairs) == ([("mp", "mn")] if paired else [(None, "mn"), ("mp", None)])


@pytest.mark.parametrize("backwards", [False, True])
def test_pair_ties_go_by_name(backwards):
    fingers = [finger("mp1", "pmos", "Y", "A", "VDD"), finger("mp2", "pmos", "Y", "A", "VDD"),
               finger("mn1", "nmos", "Y", "A", "VSS")]
    pairs = strips.pair(fingers[::-1] if backwards else fingers)
    assert names(pairs) == [("mp1", "mn1"), ("mp2", None)]


# BREAKS AND WIRE
def test_breaks_count_a_column_once():
    a = Pair(finger("p1", "pmos", "x", "A", "y"), finger("n1", "nmos", "x", "A", "y"))
    b = Pair(finger("p2", "pmos", "z", "B", "w"), finger("n2", "nmos", "y", "B", "w"))
    assert strips.breaks([a, b]) == 1
    assert strips.breaks([b, a]) == 1
    c = Pair(finger("p3", "pmos", "y", "C", "v"), finger("n3", "nmos", "y", "C", "v"))
    assert strips.breaks([a, c, b]) == 1


def test_a_missing_finger_never_breaks():
    a = Pair(finger("p1", "pmos", "x", "A", "y"), None)
    b = Pair(None, finger("n2", "nmos", "z", "B", "w"))
    assert strips.breaks([a, b]) == 0


def test_spread_leaves_out_the_supplies():
    a = Pair(finger("p1", "pmos", "VDD", "A", "x"), finger("n1", "nmos", "VSS", "A", "x"))
    b = Pair(finger("p2", "pmos", "x", "B", "VDD"), finger("n2", "nmos", "x", "B", "VSS"))
    c = Pair(finger("p3", "pmos", "VDD", "A", "Y"), finger("n3", "nmos", "VSS", "A", "Y"))
    assert strips.spread([a, b, c]) == 3


# EXACT ORDER
def nand_pairs():
    return strips.pair([finger("mpa", "pmos", "Y", "A", "VDD"), finger("mpb", "pmos", "Y", "B", "VDD"),
                        finger("mna", "nmos", "Y", "A", "m"), finger("mnb", "nmos", "m", "B", "VSS")])


def test_exact_order_shares_every_diffusion():
    order = strips.order_exact(nand_pairs())
    assert strips.breaks(order) == 0


def test_exact_search_of_aoi21_finds_no_break_from_a_poor_seed(row):
    pairs = pairs_of("aoi21", row)
    assert strips.breaks(pairs) == 2
    assert strips.breaks(strips.order_exact(pairs, seed=pairs)) == 0


def test_exact_order_gives_up_past_its_count_limit(row):
    pairs = pairs_of("xor2", row)
    assert strips.order_exact(pairs, XOR2_VISITS - 1) is None
    assert strips.order_exact(pairs, XOR2_VISITS) is not None


def test_exact_order_of_xor2_beats_every_greedy_order(row):
    pairs = pairs_of("xor2", row)
    exact = strips.order_exact(pairs, XOR2_VISITS)
    assert strips.breaks(exact) == 2
    assert min(strips.breaks(o) for o in strips.greedy_orders(pairs)) == 3
    assert strips.orders(pairs, XOR2_VISITS)[0] == exact


# GREEDY FALLBACK
def test_orders_past_the_limit_are_the_greedy_orders(row):
    pairs = pairs_of("xor2", row)
    assert strips.orders(pairs, XOR2_VISITS - 1) == strips.greedy_orders(pairs)
    assert strips.orders(pairs, XOR2_VISITS - 1)[0] == strips.order_greedy(pairs)


def test_greedy_fallback_ignores_the_input_order(row):
    pairs = pairs_of("xor2", row)
    backwards = pairs[::-1]
    assert strips.order_exact(backwards, XOR2_VISITS - 1) is None
    assert strips.orders(backwards, XOR2_VISITS - 1) == strips.orders(pairs, XOR2_VISITS - 1)


@pytest.mark.parametrize("backwards", [False, True])
def test_greedy_orders_put_fewest_breaks_then_least_wire_first(row, backwards):
    pairs = pairs_of("aoi21", row)
    found = strips.greedy_orders(pairs[::-1] if backwards else pairs)
    costs = [(strips.breaks(o), strips.spread(o)) for o in found]
    assert costs == sorted(costs)
    assert costs[0] < costs[-1]
    assert found[0] == strips.order_greedy(pairs)


# IMPROVEMENT
def test_improve_removes_the_breaks_of_aoi21(row):
    pairs = pairs_of("aoi21", row)
    assert strips.breaks(strips.improve(pairs, strips.breaks)) == 0


def test_improve_stops_at_its_trial_limit(row):
    pairs = pairs_of("aoi21", row)
    assert strips.improve(pairs, strips.breaks, limit=0) == pairs


def test_nothing_to_order():
    with pytest.raises(SynthError, match="no transistor"):
        strips.orders([])
