import pytest
from conftest import off_grid

from quiet_canary import library, template
from quiet_canary.synth import fill
from quiet_canary.views import lef


@pytest.fixture(scope="module")
def row(kit_rules):
    return template.compute(kit_rules, template.load_inputs())


def test_two_builds_give_the_same_bytes(tmp_path, kit_rules, row):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    fill.draw(kit_rules, row, 2).write(first)
    fill.draw(kit_rules, row, 2).write(second)
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("sites", fill.SITES)
def test_shapes_on_grid(kit_rules, row, sites):
    assert off_grid(fill.draw(kit_rules, row, sites), kit_rules.grid) == []


@pytest.mark.parametrize("sites, width", [(1, 0.48), (2, 0.96), (4, 1.92)])
def test_width_in_sites(kit_rules, row, sites, width):
    canvas = fill.draw(kit_rules, row, sites)
    assert canvas.cell.name == f"qu_hv_fill_{sites}"
    outline = canvas.region("boundary").bbox().to_dtype(canvas.layout.dbu)
    assert (outline.left, outline.bottom) == (0, 0)
    assert outline.width() == pytest.approx(width) and outline.height() == pytest.approx(row.height)


@pytest.mark.parametrize("sites", fill.SITES)
def test_row_layers_cover_the_cell(kit_rules, row, sites):
    canvas = fill.draw(kit_rules, row, sites)
    outline = canvas.region("boundary")
    for layer in ("thickgateox", "digibnd"):
        assert (canvas.region(layer) ^ outline).is_empty()
    for layer in ("nwell", "psd", "metal1"):
        box = canvas.region(layer).bbox()
        assert (box.left, box.right) == (outline.bbox().left, outline.bbox().right)


@pytest.mark.parametrize("sites", fill.SITES)
def test_no_device(kit_rules, row, sites):
    canvas = fill.draw(kit_rules, row, sites)
    for layer in ("activ", "gatpoly", "cont"):
        assert canvas.region(layer).is_empty()


@pytest.mark.parametrize("sites, width", [(1, "0.48"), (2, "0.96"), (4, "1.92")])
def test_lef_of_filler(tmp_path, kit_rules, row, sites, width):
    gds = tmp_path / "fill.gds"
    fill.draw(kit_rules, row, sites).write(gds)
    text = lef.abstract(gds, kit_rules, fill.name(sites), "CORE SPACER", {}, template.SITE, ["VDD", "VSS"])
    half = row.rail_width / 2
    assert "CLASS CORE SPACER ;" in text
    assert f"SIZE {width} BY {row.height:g} ;" in text
    assert f"SITE {template.SITE} ;" in text
    assert text.count("  PIN ") == 2 and "USE POWER ;" in text and "USE GROUND ;" in text
    assert f"RECT 0 {-half:g} {width} {half:g} ;" in text
    assert f"RECT 0 {row.height - half:g} {width} {row.height + half:g} ;" in text
    assert "OBS" not in text


def test_registered_for_the_build():
    for sites in fill.SITES:
        assert fill.name(sites) in library.DRAWN


@pytest.mark.parametrize("sites", [0, 3, -1, 1.5, True])
def test_unknown_width(kit_rules, row, sites):
    with pytest.raises(ValueError, match="no filler of"):
        fill.draw(kit_rules, row, sites)
