import os
import shutil
from pathlib import Path

import pytest

from quiet_canary import rules

CASES = Path(__file__).parent / "cases"
SOURCES = {
    "values": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "deck": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc",
    "layers": "libs.tech/klayout/tech/sg13g2.lyp",
    "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
}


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
