import os
import re
from pathlib import Path

import pytest

from gaumira.tech import GRID, LAYERS, MAGIC, RULES, SOURCES, snap, snap_up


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


def test_magic_reads_a_mim_unit_as_drawn():
    text = kit_text(MAGIC)
    # the top plate is met3 under capm, its contact via3 on capm, and capm is the layer drawn here
    assert re.search(r"^\s*layer mimcap MET3\s*\n\s*and CAPM\s*$", text, re.MULTILINE)
    assert re.search(r"^\s*layer mimcc VIA3\s*\n\s*and CAPM\s*$", text, re.MULTILINE)
    assert re.search(rf"^\s*calma CAPM {LAYERS['capm'][0]} {LAYERS['capm'][1]}\s*$", text, re.MULTILINE)
    # the device takes the top plate first and the capm rectangle's w and l
    assert re.search(r"^\s*device csubcircuit sky130_fd_pr__cap_mim_m3_1 \*mimcap\s+\*m3 w=w l=l\s*$", text,
                     re.MULTILINE)
