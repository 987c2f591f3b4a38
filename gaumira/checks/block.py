import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from gaumira.checks import CheckError
from gaumira.params import TAGS, ParamError, check

KEYS = ("primitive", "sizes", "prefix", "nets")


@dataclass(frozen=True)
class Block:
    """A cell built of primitive subcells, one for each [cell.NAME] table of its sizes file, named prefix + NAME."""
    name: str
    sizes: Path
    prefix: str
    tables: dict
    nets: dict

    def subcell(self, table):
        return self.prefix + table


def _toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such {what}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: not valid TOML ({error})") from None


def is_block(path):
    """True for a parameter file with primitive = "block"; a file that does not parse is left to the cell loader."""
    try:
        return tomllib.loads(Path(path).read_text()).get("primitive") == "block"
    except (tomllib.TOMLDecodeError, UnicodeDecodeError):
        return False


def load_block(path):
    path = Path(path)
    table = _toml(path, "block file")
    if table.get("primitive") != "block":
        raise CheckError(f"{path}: not a block file")
    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise CheckError(f"{path}: unknown key {', '.join(unknown)}")
    for key in ("sizes", "prefix"):
        if not isinstance(table.get(key), str):
            raise CheckError(f"{path}: {key} must be a string")
    if not table["sizes"]:
        raise CheckError(f"{path}: sizes names no file")
    nets = table.get("nets")
    if not isinstance(nets, dict):
        raise CheckError(f"{path}: no [nets] table of net tags")
    for net, tag in nets.items():
        if tag not in TAGS:
            raise CheckError(f"{path}: net {net} has unknown tag {tag!r}")

    # paths in the block file are taken from the project's root, where the benches start
    sizes = Path(table["sizes"])
    try:
        tables = primitives(sizes)
    except CheckError as error:
        raise CheckError(f"{path.stem}: {error}") from None
    return Block(name=path.stem, sizes=sizes, prefix=table["prefix"], tables=tables, nets=dict(nets))


def primitives(sizes):
    """The parameters of every [cell.NAME] table of a sizes file."""
    cells = _toml(sizes, "sizes file").get("cell")
    if not isinstance(cells, dict) or not cells:
        raise CheckError(f"{sizes}: no [cell] tables")
    tables = {}
    for name, cell in cells.items():
        if not isinstance(cell, dict):
            raise CheckError(f"{sizes}: cell.{name} is not a table")
        try:
            tables[name] = check(name, cell)
        except ParamError as error:
            raise CheckError(f"{sizes}: {error}") from None
    return tables


def placements(layout, top, block):
    """Each table's subcell and its one placement in the top cell: {table: (cell, transformation)}."""
    found = {}
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        if not cell.name.startswith(block.prefix):
            continue
        table = cell.name[len(block.prefix):]
        if table not in block.tables:
            raise CheckError(f"{top.name}: subcell {cell.name} has no table [cell.{table}] in {block.sizes}")
        for trans in instance.cell_inst.each_cplx_trans():
            found.setdefault(table, (cell, []))[1].append(trans)

    missing = [block.subcell(table) for table in block.tables if table not in found]
    if missing:
        raise CheckError(f"{top.name}: no instance of {', '.join(missing)}")
    placed = {}
    for table, (cell, transformations) in found.items():
        if len(transformations) > 1:
            raise CheckError(f"{top.name}: {cell.name} is placed {len(transformations)} times, once expected")
        [trans] = transformations
        if abs(trans.mag - 1) > 1e-9 or not trans.is_ortho():
            raise CheckError(f"{top.name}: {cell.name} is placed scaled or off the axes ({trans})")
        placed[table] = (cell, trans)
    return placed


def strays(flat, parts):
    """Transistors of the flat block that are not a transistor of a judged subcell where that subcell is placed.

    parts holds each subcell's own extraction with its placement; a transistor matches by kind and gate box.
    """
    placed = Counter()
    for extraction, trans in parts:
        for gate in extraction.gates:
            box = db.Box(*gate.box).transformed(trans)
            placed[(gate.kind, box.left, box.bottom, box.right, box.top)] += 1
    loose = []
    for gate in flat.gates:
        key = (gate.kind, *gate.box)
        if placed[key]:
            placed[key] -= 1
        else:
            loose.append(gate)
    return loose
