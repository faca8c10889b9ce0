import pytest

from quiet_canary import rules, template
from quiet_canary.cells import CELLS
from quiet_canary.rules import PROJECT
from quiet_canary.synth import layout, netlist, stick, synthesise
from quiet_canary.synth.compact import Graph, nm
from quiet_canary.synth.draw import DBU
from quiet_canary.synth.netlist import SynthError

from conftest import CASES, row_with

STICKS = CASES / "stick"
NAND2 = {"A": "input", "B": "input", "Y": "output"}


def case(name, row):
    if name == "inverter":
        return stick.read(PROJECT / "sticks" / "qu_hv_inv_1.stick")
    if name.startswith("nand2"):
        return synthesise.stick_of(netlist.read(CASES / "netlist" / f"{name}.cdl"), row, NAND2)
    return stick.read(STICKS / f"{name}.stick")


def binding(result, rule):
    return [e for e in result.graph.edges
            if e.rule == rule and result.position[e.head] - result.position[e.tail] == e.weight]


# RULES JUST PAST THEIR LIMIT
@pytest.mark.parametrize("name, rule", [
    ("inverter", "Cnt.f"),
    ("inverter", "strip end"),
    ("inverter", "pin access"),
    ("inverter", "pin on the Metal2 grid"),
    ("inverter", "M1.c1"),
    ("inverter", "M1.b at the edge"),
    ("spaced", "M1.b"),
    ("break", "Act.b"),
    ("lone", "M1.d"),
    ("stack", "Gat.b1"),
    ("nand2_mixed", "Gat.d"),
    ("mixed_stack", "Act.c"),
    ("mixed_stack", "Gat.d"),
    ("mixed_stack_reversed", "Act.c"),
    ("mixed_stack_reversed", "Gat.d"),
])
def test_rule_binds_and_one_grid_step_less_is_caught(kit_rules, name, rule):
    row = row_with(kit_rules)
    result = layout.plan(case(name, row), row)
    assert result.graph.violations(result.position) == []
    edges = binding(result, rule)
    assert edges, f"{rule} does not bind in {name}"
    edge = edges[0]
    moved = dict(result.position)
    if edge.head == "right":
        moved[edge.head] -= result.graph.grid
    else:
        moved[edge.tail] += result.graph.grid
    assert rule in [found[0] for found in result.graph.violations(moved)]


@pytest.mark.parametrize("name, table_rule, graph_rule", [
    ("inverter", "cont_space_gate", "Cnt.f"),
    ("break", "activ_space", "Act.b"),
    ("stack", "gate_space", "Gat.b1"),
    ("spaced", "m1_space", "M1.b"),
    ("lone", "m1_area", "M1.d"),
    ("inverter", "m1_endcap_via1", "pin access"),
    ("inverter", "m1_endcap_cont", "M1.c1"),
    ("inverter", "activ_enclose_cont", "strip end"),
    ("nand2_mixed", "poly_space_activ", "Gat.d"),
    ("mixed_stack", "activ_extension", "Act.c"),
    ("mixed_stack_reversed", "poly_space_activ", "Gat.d"),
])
def test_rule_one_grid_step_wider_moves_the_layout(kit_rules, name, table_rule, graph_rule):
    base_row = row_with(kit_rules)
    base = layout.plan(case(name, base_row), base_row)
    edge = binding(base, graph_rule)[0]
    wide_row = row_with(kit_rules, table_rule, 1)
    wide = layout.plan(case(name, wide_row), wide_row)
    grown = [e for e in wide.graph.edges if (e.tail, e.head, e.rule) == (edge.tail, edge.head, edge.rule)]
    assert max(e.weight for e in grown) > edge.weight
    assert wide.position[edge.head] - wide.position[edge.tail] >= max(e.weight for e in grown)


# FINGERS OF DIFFERENT WIDTHS
@pytest.mark.parametrize("name, narrow, wide", [("mixed_stack", "mnb", "mna"), ("mixed_stack_reversed", "mna", "mnb")])
def test_active_steps_at_the_open_diffusion_of_a_stack(kit_rules, name, narrow, wide):
    row = row_with(kit_rules)
    result, canvas = synthesise.layout_of(case(name, row), row)
    heights = sorted(round(box.height() * DBU, 3) for box in boxes(canvas, "activ")
                     if box.bottom * DBU < row.nmos_bottom + 0.01)
    assert heights == [0.5, 0.74]
    assert result.graph.violations(result.position) == []


def boxes(canvas, layer):
    return [shape.box for shape in canvas.cell.shapes(canvas.index(layer)).each()]


# METAL2 PADS
def test_pad_of_a_lifted_strap_on_one_contact_meets_m1_area(kit_rules):
    row = row_with(kit_rules)
    result = layout.plan(case("lifted", row), row)
    pads = [wire for wire in result.wires if wire.name.startswith("via pad")]
    assert len(pads) == 1
    x0, x1 = pads[0].x(result.position)
    assert (x1 - x0) * (pads[0].y1 - pads[0].y0) >= nm(kit_rules["m1_area"]) * 1000
    assert result.graph.violations(result.position) == []


# SPLIT COLUMNS
def test_split_column_draws_a_gate_contact_on_each_track(kit_rules):
    row = row_with(kit_rules)
    result, canvas = synthesise.layout_of(case("split", row), row)
    pads = [box for box in boxes(canvas, "cont") if row.track_y(5) < box.bottom * DBU < row.track_y(9)]
    centres = sorted(round(box.center().y * DBU, 3) for box in pads)
    assert centres == [row.track_y(6), row.track_y(8)]


def test_netlist_with_lone_fingers_on_both_strips_draws_a_split_column(kit_rules):
    row = row_with(kit_rules)
    built = synthesise.stick_of(netlist.read(CASES / "netlist" / "split.cdl"), row, {"A": "input", "B": "input",
                                                                                 "Y": "output", "Z": "output"})
    assert len(built.splits()) == 1
    assert sum(column.kind == "gate" for column in built.columns) == 3
    result, _ = synthesise.layout_of(built, row)
    assert result.graph.violations(result.position) == []


@pytest.mark.parametrize("name", ["split_close", "split_inverted"])
def test_split_column_with_its_gates_too_close_is_refused(kit_rules, name):
    row = row_with(kit_rules)
    with pytest.raises(SynthError, match=f"qu_hv_test_{name}: the two gates of split column 1 lie closer than Gat.b"):
        synthesise.layout_of(case(name, row), row)


def test_crossing_wires_are_refused(kit_rules):
    row = row_with(kit_rules)
    with pytest.raises(SynthError, match="qu_hv_test_nand2: .* cross in the channel"):
        layout.plan(case("crossing", row), row)


def test_contradicting_constraints():
    graph = Graph(5, "qu_hv_test")
    graph.at_least("a", "b", 100, "one")
    graph.at_least("b", "a", -50, "two")
    with pytest.raises(SynthError, match="qu_hv_test: the spacing constraints contradict"):
        graph.solve()


def test_weights_snap_up_to_the_grid():
    graph = Graph(5)
    graph.at_least("left", "a", 101, "r")
    graph.at_least("a", "b", -7, "r")
    assert graph.solve() == {"left": 0, "a": 105, "b": 100}


# THE INVERTER
@pytest.fixture(scope="module")
def inverter(kit_rules):
    row = row_with(kit_rules)
    return row, *synthesise.layout_of(case("inverter", row), row)


def test_width_is_whole_sites(inverter):
    row, result, _ = inverter
    site = nm(row.site_width)
    assert result.width == result.sites * site
    assert result.width - site < result.position["right"] <= result.width
    assert result.sites == 3


def test_each_pin_reaches_two_metal2_tracks(inverter):
    row, result, _ = inverter
    rules_ = row.rules
    access = nm(rules_["via1_size"]) // 2 + nm(rules_["m1_endcap_via1"])
    enclose = nm(rules_["via1_size"]) // 2 + nm(rules_["m1_enclose_via1"])
    pitch, first = nm(row.column_pitch), nm(row.column_offset)
    for net in ("A", "Y"):
        bar = result.bars[net]
        x0, x1 = bar.x(result.position)
        centres = [first + k * pitch for k in range(result.sites) if x0 + access <= first + k * pitch <= x1 - access]
        assert len(centres) >= 2, net
        middle = (bar.y0 + bar.y1) // 2
        assert middle - bar.y0 >= enclose and bar.y1 - middle >= enclose


def test_shapes_on_grid(inverter):
    row, _, canvas = inverter
    step = round(row.rules.grid / canvas.layout.dbu)
    for index in canvas.layout.layer_indexes():
        for shape in canvas.cell.shapes(index).each():
            if shape.is_box():
                box = shape.box
                assert all(v % step == 0 for v in (box.left, box.bottom, box.right, box.top))


def test_two_builds_give_the_same_bytes(tmp_path, inverter):
    row = inverter[0]
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    synthesise.layout_of(case("inverter", row), row)[1].write(first)
    synthesise.layout_of(case("inverter", row), row)[1].write(second)
    assert first.read_bytes() == second.read_bytes()


# THE FLIP-FLOP
@pytest.fixture(scope="module")
def flip_flop():
    spec = next(spec for spec in CELLS if spec.name == "qu_hv_dfrbp_1")
    row = template.build()
    built = synthesise.stick_of(netlist.read(PROJECT / "cdl" / f"{spec.name}.cdl", spec.name), row, spec.directions)
    return row, built, *synthesise.layout_of(built, row)


def metal2_centres(canvas):
    shapes = canvas.cell.shapes(canvas.index("metal2"))
    return sorted(shape.box.center().x for shape in shapes.each())


def test_flip_flop_places_without_a_violation(flip_flop):
    _, built, result, _ = flip_flop
    assert built.metal2
    assert result.graph.violations(result.position) == []


def test_flip_flop_metal2_straps_lie_on_the_metal2_grid(flip_flop):
    row, built, _, canvas = flip_flop
    centres = metal2_centres(canvas)
    assert len(centres) == len({(net, index) for net, index, _ in built.metal2})
    first, pitch = nm(row.column_offset), nm(row.column_pitch)
    assert [(x - first) % pitch for x in centres] == [0] * len(centres)


def test_flip_flop_metal2_columns_are_a_pitch_apart(flip_flop):
    row, _, _, canvas = flip_flop
    centres = sorted(set(metal2_centres(canvas)))
    assert min(after - before for before, after in zip(centres, centres[1:])) >= nm(row.column_pitch)
