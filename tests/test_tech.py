import os
import re
from pathlib import Path

import pytest

from gaumira.tech import GRID, RULES, SOURCES, snap, snap_up


def kit_text(source):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A" / SOURCES[source]
    assert path.is_file(), f"{path} is missing"
    return path.read_text(errors="replace")


@pytest.mark.parametrize("name", sorted(RULES))
def test_rule_names_its_source(name):
    rule = RULES[name]
    text = kit_text(rule.source)
    for named in rule.names:
        assert re.search(r"(?<![\w.])" + re.escape(named) + r"(?![\w])", text), f"{named} is not in {rule.source}"


@pytest.mark.parametrize("name", sorted(RULES))
def test_rule_on_grid(name):
    value = RULES[name].nm
    assert name.endswith("_area") or value % GRID == 0


def test_snap():
    assert snap(7) == 5 and snap(8) == 10 and snap(-7) == -5
    assert snap_up(6) == 10 and snap_up(10) == 10 and snap_up(-6) == -5
