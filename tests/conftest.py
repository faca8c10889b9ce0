import os
import shutil
from pathlib import Path

import pytest

from quiet_canary import rules, template
from quiet_canary.rules import Rule, RuleTable

CASES = Path(__file__).parent / "cases"
SOURCES = {
    "values": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "deck": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc",
    "layers": "libs.tech/klayout/tech/sg13g2.lyp",
    "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
}


def row_with(kit_rules, name=None, step=0):
    """The row template on the kit's rules, one of them moved by a number of grid steps."""
    table = dict(kit_rules.rules)
    if name:
        old = table[name]
        table[name] = Rule(old.name, round(old.value + step * kit_rules.grid, 6), old.key, old.deck, old.cite)
    moved = RuleTable(kit_rules.kit, kit_rules.kit_root, table, kit_rules.layers, kit_rules.pitches)
    return template.compute(moved, template.load_inputs())


def off_grid(canvas, grid):
    """Boxes of a drawn cell whose edges leave the manufacturing grid."""
    step = round(grid / canvas.layout.dbu)
    return [shape.box for index in canvas.layout.layer_indexes() for shape in canvas.cell.shapes(index).each()
            if shape.is_box() and any(v % step for v in (shape.box.left, shape.box.bottom,
                                                         shape.box.right, shape.box.top))]


@pytest.fixture(scope="session")
def kit_rules():
    return rules.load()


@pytest.fixture
def fake_pdk(tmp_path):
    """A PDK root whose ihp-sg13g2 files link to the real kit, some replaced by cases."""
    real = rules.kit_root("ihp-sg13g2")

    def make(**replaced):
        root = tmp_path / "pdk"
        for key, relative in SOURCES.items():
            target = root / "ihp-sg13g2" / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            if key in replaced:
                shutil.copy(CASES / replaced[key], target)
            else:
                os.symlink(real / relative, target)
        return root

    return make
