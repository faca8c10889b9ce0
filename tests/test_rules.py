import json
import re

import pytest

from quiet_canary import rules
from quiet_canary.rules import RuleError

from conftest import CASES

SMALL = CASES / "rules" / "small.toml"


def test_small_table_loads():
    table = rules.load(SMALL)
    assert table["activ_extension"] > 0
    assert table.layer("activ") == (1, 0)


def test_values_equal_the_kits_own(kit_rules):
    root = kit_rules.kit_root
    values = json.loads((root / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())
    for rule in kit_rules.rules.values():
        if rule.key:
            assert rule.value == values["drc_rules"][rule.key]
    deck = (root / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc").read_text()
    line = re.search(r'output\("NW\.c1\.dig", "[^"]*= ([0-9.]+)"\)', deck)
    assert kit_rules["nwell_enclose_pactiv"] == float(line.group(1))


def test_digibnd_values_below_analog(kit_rules):
    # section 8.1 relaxes NW.c1 and NW.d1 inside DigiBnd
    root = kit_rules.kit_root
    values = json.loads((root / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())
    assert kit_rules["nwell_enclose_pactiv"] < values["drc_rules"]["NW_c1"]
    assert kit_rules["nwell_space_nactiv"] < values["drc_rules"]["NW_d1"]


def test_every_rule_cited(kit_rules):
    for rule in kit_rules.rules.values():
        assert rule.cite.startswith("SG13G2 Layout Rules, section ")


def test_missing_kit_file():
    with pytest.raises(RuleError, match=r"source\.values: kit file .*absent\.json not found"):
        rules.load(CASES / "rules" / "missing_file.toml")


def test_missing_key():
    with pytest.raises(RuleError, match=r"Act_zz: missing in .*sg13g2_tech_default\.json"):
        rules.load(CASES / "rules" / "missing_key.toml")


def test_value_not_a_number(fake_pdk):
    root = fake_pdk(values="kit/garbled_values.json")
    with pytest.raises(RuleError, match=r"Act_c: value '0\.23 um' in .*sg13g2_tech_default\.json is not a number"):
        rules.load(SMALL, pdk_root=root)


def test_deck_value_not_a_number(fake_pdk):
    root = fake_pdk(deck="kit/garbled.drc")
    with pytest.raises(RuleError, match=r"Act\.c: value in .*sg13g2_maximal\.drc is not a number"):
        rules.load(SMALL, pdk_root=root)


def test_sources_disagree(fake_pdk):
    root = fake_pdk(deck="kit/disagree.drc")
    with pytest.raises(RuleError, match=r"rule\.activ_extension: Act_c = 0\.23 in .* but Act\.c = 0\.235 in .*sg13g2_maximal\.drc"):
        rules.load(SMALL, pdk_root=root)


def test_unknown_kit_name():
    with pytest.raises(RuleError, match=r"source\.values: kit file .*/nokit/libs\.tech/.* not found"):
        rules.load(CASES / "rules" / "nokit.toml")


def test_missing_layer():
    with pytest.raises(RuleError, match=r"Activ\.nothing: missing in .*sg13g2\.lyp"):
        rules.load(CASES / "rules" / "missing_layer.toml")


def test_missing_pitch():
    with pytest.raises(RuleError, match=r"Metal9: no PITCH in .*sg13g2_tech\.lef"):
        rules.load(CASES / "rules" / "missing_pitch.toml")


def test_missing_table(tmp_path):
    with pytest.raises(RuleError, match="not found"):
        rules.load(tmp_path / "absent.toml")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT is not set"):
        rules.load(SMALL)


def test_snapping(kit_rules):
    assert kit_rules.up(0.1051) == 0.11
    assert kit_rules.up(0.105) == 0.105
    assert kit_rules.down(0.1099) == 0.105
