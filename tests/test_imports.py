import ast

import pytest

from tests.conftest import ROOT


def imported(source, name):
    """Absolute imports of a Python source, as (line, module) pairs."""
    found = []
    for node in ast.walk(ast.parse(source, filename=name)):
        if isinstance(node, ast.Import):
            found += [(node.lineno, alias.name) for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            found.append((node.lineno, node.module))
    return found


def imports_of(folder, packages):
    files = sorted((ROOT / folder).rglob("*.py"))
    assert files, f"no Python files under {folder}"
    return [f"{path.relative_to(ROOT)}:{line}: {module}"
            for path in files
            for line, module in imported(path.read_text(), str(path))
            if module.split(".")[0] in packages]


def test_blocks_import_nothing_from_the_benches():
    assert imports_of("blocks", {"benches"}) == []


def test_the_library_imports_neither_benches_nor_blocks():
    assert imports_of("gaumira", {"benches", "blocks"}) == []


# the import reader itself

@pytest.mark.parametrize("source", [
    "import benches.mim_hand\n",
    "from benches import mim_hand\n",
    "from benches.mim_hand import combined  # noqa: E402\n",
    "def size():\n    from benches.mim_hand import combined\n",
    "import os, benches\n",
])
def test_an_import_of_the_benches_is_found(source):
    assert [module.split(".")[0] for _, module in imported(source, "case")].count("benches") == 1


@pytest.mark.parametrize("source", [
    "from blocks.stimulator.benches.corners import header\n",
    "from . import benches\n",
    "from .benches import corners\n",
    "benches = 'benches/mim_hand.py'\n",
])
def test_other_benches_are_not_taken_for_the_scripts(source):
    assert "benches" not in [module.split(".")[0] for _, module in imported(source, "case")]


def test_a_file_that_does_not_parse_fails():
    with pytest.raises(SyntaxError):
        imported("from benches import (mim_hand\n", "case")
