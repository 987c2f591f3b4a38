import argparse
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from gaumira.checks import CheckError
from gaumira.checks.block import Block, is_block, load_block, placements, strays
from gaumira.checks.centroid import Mirror, offset_nm
from gaumira.checks.dummies import rows, rows_without_end_dummies
from gaumira.checks.extract import extract, extract_cell, read_layout
from gaumira.checks.mim import MimArray, mim_faults
from gaumira.checks.netlist import agrees, subcircuits
from gaumira.checks.rings import Ring, ring_faults, strip_faults
from gaumira.checks.shields import unshielded_runs
from gaumira.mim_plan import BOTTOM, top_net
from gaumira.params import BODY_TAP, GUARD_TAP, ParamError, load_cell
from gaumira.plan import BODY, GUARD, PAIR_GATES, SOURCE, TAIL_GATE, TAIL_SOURCE

CELL_FOLDERS = ("cells", "tests/cases/placements")


def rings_of(params):
    if params.ring == "none":
        return []
    body = Ring(kind=BODY_TAP[params.polarity], net=BODY)
    if params.ring == "double":
        return [body, Ring(kind=GUARD_TAP[params.polarity], net=GUARD)]
    return [body]


def strips_of(params):
    """The body tap that a ringless cell of transistors draws as strips, which must all reach B."""
    return Ring(kind=BODY_TAP[params.polarity], net=BODY) if params.ring == "none" else None


@dataclass(frozen=True)
class Expected:
    """What a cell's parameters promise: mirrors, dummy-tie nets, rings or strips, net tags and MIM arrays."""
    mirrors: list
    sources: set
    rings: list
    tags: dict | None
    arrays: list = ()
    strips: Ring | None = None


def described(params):
    if params.primitive in ("mirror", "unit_array"):
        mirror = Mirror(gate="G", source=SOURCE, devices=len(params.ratio))
        return Expected(mirrors=[mirror], sources={SOURCE}, rings=rings_of(params), tags=params.nets,
                        strips=strips_of(params))
    if params.primitive == "diffpair":
        pair = Mirror(gate=PAIR_GATES, source=SOURCE, devices=2)
        if params.tail:
            tail = Mirror(gate=TAIL_GATE, source=TAIL_SOURCE, devices=1)
            return Expected(mirrors=[pair, tail], sources={SOURCE, TAIL_SOURCE}, rings=rings_of(params),
                            tags=params.nets, strips=strips_of(params))
        return Expected(mirrors=[pair], sources={SOURCE}, rings=rings_of(params), tags=params.nets,
                        strips=strips_of(params))
    if params.primitive == "mim_array":
        tops = tuple(top_net(device) for device in range(len(params.ratio)))
        array = MimArray(tops=tops, units=tuple(params.ratio), bottom=BOTTOM, width_nm=params.w_nm,
                         length_nm=params.l_nm, rings=params.dummies)
        return Expected(mirrors=[], sources=set(), rings=[], tags=params.nets, arrays=[array])
    if params.primitive == "shielded_route":
        return Expected(mirrors=[], sources=set(), rings=[], tags=params.nets)
    raise CheckError(f"{params.name}: no layout checks for primitive {params.primitive}")


@dataclass(frozen=True)
class Judged:
    offset_nm: Fraction
    rows: int
    rows_without_end_dummies: int
    ring_gaps: int
    rings_untied: int
    unshielded_quiet_digital_runs: int
    arrays: list = ()
    parts: list = ()
    strays: int = 0


def worst_offset(extraction, mirrors):
    return max((offset_nm(extraction, mirror) for mirror in mirrors), default=Fraction(0))


def judge(gds, params, netlist=None, expected=None):
    extraction = extract(gds)
    if extraction.cell != params.name:
        raise CheckError(f"{params.name}: {gds} has top cell {extraction.cell}")
    if netlist:
        agrees(extraction, netlist)
    return assess(extraction, params, expected)


def assess(extraction, params, expected=None):
    """The figures of one primitive from its extraction."""
    expected = expected or described(params)
    arrays = [mim_faults(extraction, array) for array in expected.arrays]
    offset = worst_offset(extraction, expected.mirrors)
    if expected.sources:
        bad = rows_without_end_dummies(extraction, expected.sources)
    elif extraction.gates:
        raise CheckError(f"{params.name}: {len(extraction.gates)} transistors in a cell that has none")
    else:
        bad = []
    gaps, untied = ring_faults(extraction, expected.rings) if expected.rings else ([], [])
    if expected.strips:
        untied = untied + strip_faults(extraction, expected.strips)
    if expected.tags is None:
        raise CheckError(f"{params.name}: no tag table for its nets")
    runs = unshielded_runs(extraction, expected.tags)
    return Judged(offset, len(rows(extraction)), len(bad), len(gaps), len(untied), len(runs), arrays)


def judge_block(gds, block, netlist=None):
    """Each subcell judged as its table's primitive on its own geometry, the flat block for strays and shields."""
    layout, top = read_layout(gds)
    if top.name != block.name:
        raise CheckError(f"{block.name}: {gds} has top cell {top.name}")
    placed = placements(layout, top, block)
    parts, found = [], []
    for table, params in block.tables.items():
        cell, trans = placed[table]
        extraction = extract_cell(layout, cell, gds)
        try:
            parts.append((cell.name, assess(extraction, params)))
        except CheckError as error:
            raise CheckError(f"{block.name}: {error}") from None
        found.append((extraction, trans))

    # the subcells' pins repeat from cell to cell, so only the top cell's labels name the block's nets
    flat = extract_cell(layout, top, gds, own_labels=True)
    if netlist:
        agrees(flat, netlist)
    loose = len(strays(flat, found))
    runs = unshielded_runs(flat, block.nets)
    judged = [part for _, part in parts]
    return Judged(offset_nm=max(part.offset_nm for part in judged),
                  rows=sum(part.rows for part in judged) + loose,
                  rows_without_end_dummies=sum(part.rows_without_end_dummies for part in judged) + loose,
                  ring_gaps=sum(part.ring_gaps for part in judged),
                  rings_untied=sum(part.rings_untied for part in judged),
                  unshielded_quiet_digital_runs=sum(part.unshielded_quiet_digital_runs for part in judged) + len(runs),
                  parts=parts, strays=loose)


def cells_of(config):
    """Cells of a signoff configuration with their layouts, from [library] and [[cell]]."""
    path = Path(config)
    if not path.is_file():
        raise CheckError(f"{path}: no such configuration")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: not valid TOML ({error})") from None
    library = table.get("library", {})
    layouts = {name: library.get("layout", "") for name in library.get("cells", [])}
    for cell in table.get("cell", []):
        layouts[cell["name"]] = cell.get("layout", library.get("layout", ""))
    if not layouts:
        raise CheckError(f"{path}: lists no cells")
    return {name: layout.replace("{cell}", name) for name, layout in layouts.items()}


def parameters(name, folders):
    for folder in folders:
        path = Path(folder) / f"{name}.toml"
        if path.is_file():
            return load_block(path) if is_block(path) else load_cell(path)
    raise CheckError(f"{name}: no parameter file in {', '.join(folders)}")


def report(name, judged):
    for found in judged.arrays:
        print(f"{name}: {found.rows} rows of {found.columns} MIM units, {found.dummies} of them dummies, no transistors")
    print(f"{name}: centroids {float(judged.offset_nm):g} nm apart, "
          f"{judged.rows_without_end_dummies} of {judged.rows} rows without end dummies, "
          f"{judged.ring_gaps} rings open, {judged.rings_untied} untied, "
          f"{judged.unshielded_quiet_digital_runs} unshielded quiet runs")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gaumira.checks.layout",
                                     description="centroid, end-dummy, ring and shield checks of every cell's GDS")
    parser.add_argument("config", help="signoff/NAME.toml")
    parser.add_argument("--netlist", help="extracted netlist whose cells must hold the same transistors")
    parser.add_argument("--folders", nargs="+", default=list(CELL_FOLDERS), help="where parameter files are")
    parser.add_argument("--cells", nargs="+", help="cells of the configuration to judge (default: all)")
    args = parser.parse_args(argv)

    worst, errors = Fraction(0), []
    counts = {"rows_without_end_dummies": 0, "ring_gaps": 0, "rings_untied": 0, "unshielded_quiet_digital_runs": 0}
    try:
        cells = cells_of(args.config)
        if args.cells:
            unknown = [name for name in args.cells if name not in cells]
            if unknown:
                raise CheckError(f"{', '.join(unknown)}: not in {args.config}")
            cells = {name: cells[name] for name in args.cells}
        extracted = subcircuits(args.netlist) & set(cells) if args.netlist else set()
        if args.netlist and not extracted:
            raise CheckError(f"{args.netlist}: holds none of the cells judged in {args.config}")
    except CheckError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    for name, gds in cells.items():
        try:
            if not gds:
                raise CheckError(f"{name}: no layout")
            netlist = args.netlist if name in extracted else None
            spec = parameters(name, args.folders)
            judged = judge_block(gds, spec, netlist) if isinstance(spec, Block) else judge(gds, spec, netlist)
        except (CheckError, ParamError) as error:
            errors.append(str(error))
            continue
        for part, found in judged.parts:
            report(f"{name}: {part}", found)
        if judged.parts:
            print(f"{name}: {judged.strays} transistors outside its primitives")
        report(name, judged)
        worst = max(worst, judged.offset_nm)
        for key in counts:
            counts[key] += getattr(judged, key)

    if errors:
        for error in errors:
            print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"centroid_offset_um = {float(worst / 1000):.9g}")
    for key, count in counts.items():
        print(f"{key} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
