import klayout.db as db
import pytest
from conftest import off_grid

from quiet_canary import template
from quiet_canary.rules import RuleError
from quiet_canary.synth import tap
from quiet_canary.views import lef


@pytest.fixture(scope="module")
def row(kit_rules):
    return template.compute(kit_rules, template.load_inputs())


def test_two_builds_give_the_same_bytes(tmp_path, kit_rules, row):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    tap.draw(kit_rules, row).write(first)
    tap.draw(kit_rules, row).write(second)
    assert first.read_bytes() == second.read_bytes()


def test_ties_keep_clear_of_every_edge(row):
    for tie in (row.ptie, row.ntie):
        assert tie.x0 >= row.tie_clearance and row.tap_width - tie.x1 >= row.tie_clearance
        assert tie.y0 >= row.tie_clearance and row.height - tie.y1 >= row.tie_clearance - 1e-9


def test_substrate_tie_psd(kit_rules, row):
    box = row.ptie_psd
    assert box.width * box.height >= kit_rules["psd_area"] - 1e-9
    assert min(box.width, box.height) >= kit_rules["psd_width"]
    assert box.x0 <= row.ptie.x0 - kit_rules["psd_enclose_pactiv_pwell"]


def test_shapes_on_grid(kit_rules, row):
    assert off_grid(tap.draw(kit_rules, row), kit_rules.grid) == []


def test_lef_of_tap(tmp_path, kit_rules, row):
    gds = tmp_path / "tap.gds"
    tap.draw(kit_rules, row).write(gds)
    text = lef.abstract(gds, kit_rules, tap.NAME, "CORE WELLTAP", {}, template.SITE, ["VDD", "VSS"])
    assert f"SIZE 1.44 BY {row.height:g} ;" in text
    assert text.count("SHAPE ABUTMENT ;") == 2
    assert "USE POWER ;" in text and "USE GROUND ;" in text
    assert "OBS" not in text


def test_lef_missing_layout(tmp_path, kit_rules):
    with pytest.raises(RuleError, match="layout .* not found"):
        lef.abstract(tmp_path / "absent.gds", kit_rules, tap.NAME, "CORE", {}, template.SITE, ["VDD", "VSS"])


def test_lef_label_off_metal(tmp_path, kit_rules, row):
    canvas = tap.draw(kit_rules, row)
    canvas.label("metal1_text", "A", 0.7, 2.9)
    gds = tmp_path / "tap.gds"
    canvas.write(gds)
    with pytest.raises(RuleError, match="label A lies on no Metal1"):
        lef.abstract(gds, kit_rules, tap.NAME, "CORE", {"A": "input"}, template.SITE, ["A", "VDD", "VSS"])


def test_lef_missing_pin_label(tmp_path, kit_rules, row):
    gds = tmp_path / "tap.gds"
    tap.draw(kit_rules, row).write(gds)
    with pytest.raises(RuleError, match="pin A has no label"):
        lef.abstract(gds, kit_rules, tap.NAME, "CORE", {"A": "input"}, template.SITE, ["A", "VDD", "VSS"])


def test_lef_unknown_label(tmp_path, kit_rules, row):
    canvas = tap.draw(kit_rules, row)
    canvas.box("metal1", 0.5, 2.8, 0.9, 3.0)
    canvas.label("metal1_text", "Z", 0.7, 2.9)
    gds = tmp_path / "tap.gds"
    canvas.write(gds)
    with pytest.raises(RuleError, match="label Z is not a port"):
        lef.abstract(gds, kit_rules, tap.NAME, "CORE", {}, template.SITE, ["VDD", "VSS"])


def test_lef_obstruction(tmp_path, kit_rules, row):
    canvas = tap.draw(kit_rules, row)
    canvas.box("metal1", 0.5, 2.8, 0.9, 3.0)
    gds = tmp_path / "tap.gds"
    canvas.write(gds)
    text = lef.abstract(gds, kit_rules, tap.NAME, "CORE", {}, template.SITE, ["VDD", "VSS"])
    assert "OBS\n    LAYER Metal1 ;\n      RECT 0.5 2.8 0.9 3 ;" in text


def test_psd_hole_closed(kit_rules, row):
    canvas = tap.draw(kit_rules, row)
    upper = db.Region(db.DBox(0, row.psd_edge, row.tap_width, row.height).to_itype(canvas.layout.dbu))
    free = upper - canvas.region("psd")
    assert free.count() == 1
    inner = upper.sized(-round(kit_rules["psd_width"] / canvas.layout.dbu))
    assert (free - inner).is_empty()
    ntie = db.Region(db.DBox(row.ntie.x0, row.ntie.y0, row.ntie.x1, row.ntie.y1).to_itype(canvas.layout.dbu))
    assert (ntie - free).is_empty()
