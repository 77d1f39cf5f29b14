import shutil
from pathlib import Path

import pytest

from elvane import rules as kit_rules

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def rules():
    return kit_rules.load()


@pytest.fixture
def kit_files(tmp_path):
    """Copies of the kit files that the rules step reads, for a test to spoil."""
    root = kit_rules.kit_root()
    copies = {}
    for key, relative in (("rule_file", kit_rules.RULE_FILE), ("layer_map", kit_rules.LAYER_MAP),
                          ("tech_lef", kit_rules.TECH_LEF), ("cell_lef", kit_rules.CELL_LEF)):
        target = tmp_path / Path(relative).name
        shutil.copy(root / relative, target)
        copies[key] = target
    return copies
