import re
import tomllib

import pytest

from quiet_canary import template
from quiet_canary.rules import PROJECT, RuleError


@pytest.fixture(scope="module")
def inputs():
    return template.load_inputs()


@pytest.fixture(scope="module")
def row(kit_rules, inputs):
    return template.compute(kit_rules, inputs)


def test_height_holds_strips_and_channel(row, inputs, kit_rules):
    assert row.height == pytest.approx(row.tracks * row.track_pitch)
    assert row.nmos_max >= inputs["nmos_width"]
    assert row.pmos_max >= inputs["pmos_width"]
    assert len(row.channel) == inputs["channel_tracks"]
    assert row.track_y(row.channel[0]) - row.nmos_top >= row.track_clearance - 1e-9
    assert row.pmos_bottom - row.track_y(row.channel[-1]) >= row.track_clearance - 1e-9
    assert row.gap >= kit_rules["psd_enclose_pgate"] + kit_rules["psd_space_ngate"] - 1e-9


def test_one_track_less_does_not_fit(row, inputs, kit_rules):
    assert row.search[-1][0] == row.tracks and row.search[-1][3]
    assert all(not fits for _, _, _, fits in row.search[:-1])


def test_pmos_just_past_room_needs_a_track(row, inputs, kit_rules):
    exact = dict(inputs, pmos_width=row.pmos_max)
    assert template.compute(kit_rules, exact).tracks == row.tracks
    past = dict(inputs, pmos_width=round(row.pmos_max + kit_rules.grid, 6))
    assert template.compute(kit_rules, past).tracks == row.tracks + 1


def test_nmos_just_past_room_moves_the_channel(row, inputs, kit_rules):
    past = dict(inputs, nmos_width=round(row.nmos_max + kit_rules.grid, 6))
    assert template.compute(kit_rules, past).channel[0] == row.channel[0] + 1


def test_one_more_channel_track(row, inputs, kit_rules):
    more = dict(inputs, channel_tracks=inputs["channel_tracks"] + 1)
    assert template.compute(kit_rules, more).tracks == row.tracks + 1


def test_height_limit(row, inputs, kit_rules):
    assert template.compute(kit_rules, dict(inputs, max_tracks=row.tracks)).tracks == row.tracks
    with pytest.raises(RuleError, match="max_tracks"):
        template.compute(kit_rules, dict(inputs, max_tracks=row.tracks - 1))


def test_tie_below_activ_area(inputs, kit_rules):
    with pytest.raises(RuleError, match="tie_contacts.*Act.d"):
        template.compute(kit_rules, dict(inputs, tie_contacts=1))


def test_edges_inside_gap(row, kit_rules):
    assert row.psd_edge - row.nmos_top >= kit_rules["psd_space_ngate"] - 1e-9
    assert row.pmos_bottom - row.psd_edge >= kit_rules["psd_enclose_pgate"] - 1e-9
    assert row.nwell_edge - row.nmos_top >= kit_rules["nwell_space_nactiv"] - 1e-9
    assert row.pmos_bottom - row.nwell_edge >= kit_rules["nwell_enclose_pactiv"] - 1e-9


def test_exposed_edges_kept(row):
    for name, value, where, kept in row.exposed:
        assert kept >= value - 1e-9, (name, where)


def test_tap_pitch_within_latchup(row, kit_rules):
    gap = row.tap_pitch - row.ptie.width
    assert gap / 2 <= row.tap_reach + 1e-9
    assert (row.tap_pitch + row.site_width - row.ptie.width) / 2 > row.tap_reach


def test_worst_in_both_orders():
    assert template._worst([(0.2, "a"), (0.3, "b")]) == (0.3, "b")
    assert template._worst([(0.3, "b"), (0.2, "a")]) == (0.3, "b")


def test_missing_input(tmp_path):
    path = tmp_path / "inputs.toml"
    path.write_text("rail_width = 0.44\n")
    with pytest.raises(RuleError, match="nmos_width: missing"):
        template.load_inputs(path)


def test_garbled_input(tmp_path):
    source = (PROJECT / "template" / "inputs.toml").read_text()
    text = re.sub(r"pmos_width = [0-9.]+", 'pmos_width = "wide"', source)
    path = tmp_path / "inputs.toml"
    path.write_text(text)
    with pytest.raises(RuleError, match="pmos_width: missing or not a number"):
        template.load_inputs(path)


def test_committed_views_current(row):
    assert (PROJECT / "template" / "qu_hv.toml").read_text() == template.template_toml(row)
    assert (PROJECT / "lef" / "qu_hv_site.lef").read_text() == template.site_lef(row)
    assert (PROJECT / "platform" / "make_tracks.tcl").read_text() == template.make_tracks(row)
    assert (PROJECT / "platform" / "template.mk").read_text() == template.platform_mk(row)
    doc = (PROJECT / "doc" / "template.md").read_text()
    assert template.doc_section(row) in doc


def test_template_toml_reads_back(row):
    data = tomllib.loads(template.template_toml(row))
    assert data["site"]["height"] == pytest.approx(row.height)
    assert data["tap"]["sites"] == row.tap_sites
