import klayout.db as db
import pytest

from quiet_canary import library, template
from quiet_canary.rules import PROJECT
from quiet_canary.synth import netlist, stick, synthesise
from quiet_canary.synth.compact import nm
from quiet_canary.synth.draw import DBU
from quiet_canary.synth.netlist import SynthError
from quiet_canary.views import lef

from conftest import CASES, row_with

SYNTH = CASES / "synth"
GATE = {"A": "input", "B": "input", "Y": "output"}
NAND3 = {"A": "input", "B": "input", "C": "input", "Y": "output"}
AOI21 = {"A1": "input", "A2": "input", "B": "input", "Y": "output"}
LATCH = {"D": "input", "G": "input", "Q": "output"}


def drawn(path, directions, row):
    built = synthesise.stick_of(netlist.read(path), row, directions)
    result, canvas = synthesise.layout_of(built, row)
    assert result.graph.violations(result.position) == []
    return built, result, canvas


def metal2_tracks(canvas, row, pin):
    """Metal2 tracks over a pin's Metal1 where a Via1 lands clear of every drawn Metal2."""
    rules = row.rules
    label = next(shape.text for shape in canvas.cell.shapes(canvas.index("metal1_text")).each()
                 if shape.is_text() and shape.text.string == pin)
    bar = next(shape.box for shape in canvas.cell.shapes(canvas.index("metal1_pin")).each()
               if shape.box.contains(label.trans.disp))
    metal2 = db.Region(canvas.cell.begin_shapes_rec(canvas.index("metal2")))
    via, end = nm(rules["via1_size"]), nm(rules["m1_endcap_via1"])
    landing = nm(rules["m2_endcap_via1"]) + nm(rules["m2_space"])
    free = []
    first, pitch = nm(row.column_offset), nm(row.column_pitch)
    for x in range(first, bar.right, pitch):
        if x - via // 2 - end < bar.left or x + via // 2 + end > bar.right:
            continue
        centre = bar.center().y
        keep_out = db.Box(x - via // 2, centre - via // 2 - landing, x + via // 2, centre + via // 2 + landing)
        if metal2.interacting(db.Region(keep_out)).is_empty():
            free.append(x)
    return free


# CASE 1: FOLDED GATES NEED METAL2
@pytest.mark.parametrize("name, directions", [("nand3_folded", NAND3), ("aoi21_folded", AOI21)])
def test_folded_gate_routes_with_metal2(kit_rules, name, directions):
    row = row_with(kit_rules)
    built, _, canvas = drawn(SYNTH / f"{name}.cdl", directions, row)
    assert built.metal2
    for pin in directions:
        assert len(metal2_tracks(canvas, row, pin)) >= 2, pin


def test_folded_gate_meets_a_cycle_on_metal1_alone(kit_rules):
    row = row_with(kit_rules)
    built = synthesise.stick_of(netlist.read(SYNTH / "nand3_folded.cdl"), row, NAND3)
    channel = stick.channel_spans(built)
    with pytest.raises(SynthError, match="must lie above one another in a cycle"):
        stick.route(built, channel, metal2=False)


# CASE 2: NO COMMON GATE ORDER
def test_xor2_routes(kit_rules):
    row = row_with(kit_rules)
    built, _, canvas = drawn(CASES / "order" / "xor2.cdl", GATE, row)
    assert built.metal2
    for pin in GATE:
        assert len(metal2_tracks(canvas, row, pin)) >= 2, pin


# CASES 3 AND 5: A LATCH OF FOUR WIDTHS WITH ITS SUPPLIES FIRST
@pytest.fixture(scope="module")
def latch(kit_rules, tmp_path_factory):
    row = row_with(kit_rules)
    built, result, canvas = drawn(SYNTH / "latch_supplies_first.cdl", LATCH, row)
    gds = tmp_path_factory.mktemp("latch") / "latch.gds"
    canvas.write(gds)
    return row, built, result, gds


def test_latch_keeps_gat_d_where_fingers_of_two_widths_share_a_contact(latch):
    _, built, result, _ = latch
    assert len({finger.width for finger in built.fingers.values()}) == 6
    steps = [edge for edge in result.graph.edges if edge.rule == "Gat.d"]
    assert steps
    assert result.graph.violations(result.position) == []


def test_latch_lef_pins_follow_the_netlist(latch, kit_rules):
    _, built, _, gds = latch
    ports = netlist.read(SYNTH / "latch_supplies_first.cdl").ports
    assert ports[:2] == ["VDD", "VSS"]
    text = lef.abstract(gds, kit_rules, built.cell, "CORE", LATCH, template.SITE, ports)
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == ports


def test_lef_refuses_a_port_without_a_label(latch, kit_rules):
    _, built, _, gds = latch
    with pytest.raises(Exception, match="port EN has no label"):
        lef.abstract(gds, kit_rules, built.cell, "CORE", LATCH, template.SITE, ["VDD", "VSS", "D", "G", "Q", "EN"])


# PIN ACCESS PAST METAL2
def test_pin_crossed_by_its_own_metal2_strap_is_lengthened(kit_rules):
    # the buffer's output strap takes one Metal2 track inside pin Y
    row = row_with(kit_rules)
    built, result, canvas = drawn(PROJECT / "cdl" / "qu_hv_buf_2.cdl", {"A": "input", "Y": "output"}, row)
    assert ("Y", "pin access past Metal2") in {(edge.head.split(".")[0], edge.rule) for edge in result.graph.edges}
    assert len(metal2_tracks(canvas, row, "Y")) == 2
    assert len(metal2_tracks(canvas, row, "A")) >= 2


def test_pin_with_two_clear_tracks_keeps_its_length(kit_rules):
    row = row_with(kit_rules)
    _, result, canvas = drawn(PROJECT / "cdl" / "qu_hv_inv_1.cdl", {"A": "input", "Y": "output"}, row)
    assert "pin access past Metal2" not in {edge.rule for edge in result.graph.edges}
    assert [len(metal2_tracks(canvas, row, pin)) for pin in ("A", "Y")] == [2, 2]


# CASE 6: A RULE ONE GRID STEP SMALLER
@pytest.mark.parametrize("cell", ["qu_hv_dfrbp_1", "qu_hv_nand2_1", "qu_hv_inv_4"])
def test_smaller_contact_still_settles_on_the_metal2_grid(kit_rules, cell):
    row = row_with(kit_rules, "cont_size", -1)
    spec = next(spec for spec in library.CELLS if spec.name == cell)
    _, result, canvas = drawn(PROJECT / "cdl" / f"{cell}.cdl", spec.directions, row)
    assert result.graph.violations(result.position) == []
    step = round(row.rules.grid / DBU)
    for index in canvas.layout.layer_indexes():
        for shape in canvas.cell.shapes(index).each():
            if shape.is_box():
                assert all(v % step == 0 for v in (shape.box.left, shape.box.bottom, shape.box.right, shape.box.top))
    size = nm(row.rules["cont_size"])
    assert {(shape.box.width(), shape.box.height()) for shape in canvas.cell.shapes(canvas.index("cont")).each()} \
        == {(size, size)}


def test_metal2_tracks_off_the_grid_are_refused(kit_rules):
    row = row_with(kit_rules)
    moved = template.Template(**{**row.__dict__, "column_offset": round(row.column_offset + 0.002, 6)})
    with pytest.raises(SynthError, match="Metal2 tracks of the technology LEF .* leave the 5 nm grid"):
        synthesise.layout_of(synthesise.stick_of(netlist.read(PROJECT / "cdl" / "qu_hv_inv_1.cdl"), moved,
                                       {"A": "input", "Y": "output"}), moved)


# CASE 7: THE RULE THAT SPACES THE STRIPS FROM THE RAILS
def test_strips_keep_m1_b_from_the_rails(kit_rules):
    row = row_with(kit_rules)
    assert row.rail_space == kit_rules["m1_space"]
    assert row_with(kit_rules, "m1_space", -1).nmos_bottom == pytest.approx(row.nmos_bottom - kit_rules.grid)
    assert row_with(kit_rules, "m1_wide_space", -1).nmos_bottom == pytest.approx(row.nmos_bottom)


@pytest.mark.parametrize("rule, step, space", [
    ("m1_wide_run", 0, "m1_space"),
    ("m1_wide_run", -1, "m1_wide_space"),
])
def test_m1_e_applies_just_past_its_parallel_run(kit_rules, rule, step, space):
    # the longest strip Metal1 along a rail is a Via1 pad; set the run to its width first
    pad = kit_rules["via1_size"] + 2 * kit_rules["m1_enclose_via1"]
    runs = round((pad - kit_rules["m1_wide_run"]) / kit_rules.grid)
    row = row_with(kit_rules, rule, runs + step)
    assert row.rail_space == kit_rules[space]


def test_template_note_names_the_rule_that_spaces_the_rails(kit_rules):
    pad = kit_rules["via1_size"] + 2 * kit_rules["m1_enclose_via1"]
    runs = round((pad - kit_rules["m1_wide_run"]) / kit_rules.grid)
    assert "| M1.b; strip Metal1 meets a rail along at most 0.21 um, under the" in \
        template.doc_section(row_with(kit_rules, "m1_wide_run", runs))
    assert "| M1.e; strip Metal1 meets a rail along at most 0.21 um, over the" in \
        template.doc_section(row_with(kit_rules, "m1_wide_run", runs - 1))


def test_m1_e_run_is_the_wider_of_strap_and_pad(kit_rules):
    pad = kit_rules["via1_size"] + 2 * kit_rules["m1_enclose_via1"]
    wider_contact = round((pad - kit_rules["cont_size"]) / kit_rules.grid) + 1
    assert row_with(kit_rules).rail_run == pytest.approx(pad)
    assert row_with(kit_rules, "cont_size", wider_contact).rail_run == pytest.approx(pad + kit_rules.grid)


# GARBLED NETLIST
def test_garbled_netlist_names_the_cell():
    with pytest.raises(SynthError, match="qu_hv_test_garbled: device mp: expected four nodes and a model"):
        netlist.read(SYNTH / "garbled.cdl")
