import argparse
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

from gaumira.checks import CheckError
from gaumira.checks.centroid import Mirror, offset_nm
from gaumira.checks.dummies import rows, rows_without_end_dummies
from gaumira.checks.extract import extract
from gaumira.checks.netlist import agrees, subcircuits
from gaumira.params import ParamError, load_cell

CELL_FOLDERS = ("cells", "tests/cases/placements")


def described(params):
    """Mirrors and dummy-tie nets that a cell's parameters promise."""
    if params.primitive == "mirror":
        return [Mirror(gate="G", source="S", devices=len(params.ratio))], {"S"}
    if params.primitive == "diffpair":
        pair = Mirror(gate=("G1", "G2"), source="S", devices=2)
        if params.tail:
            return [pair, Mirror(gate="TG", source="TS", devices=1)], {"S", "TS"}
        return [pair], {"S"}
    raise CheckError(f"{params.name}: no layout checks for primitive {params.primitive}")


def worst_offset(extraction, mirrors):
    return max(offset_nm(extraction, mirror) for mirror in mirrors)


def judge(gds, params, netlist=None):
    extraction = extract(gds)
    if extraction.cell != params.name:
        raise CheckError(f"{params.name}: {gds} has top cell {extraction.cell}")
    if netlist:
        agrees(extraction, netlist)
    mirrors, sources = described(params)
    offset = worst_offset(extraction, mirrors)
    bad = rows_without_end_dummies(extraction, sources)
    return offset, len(bad), len(rows(extraction))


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
            return load_cell(path)
    raise CheckError(f"{name}: no parameter file in {', '.join(folders)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gaumira.checks.layout",
                                     description="centroid and end-dummy checks of every cell's GDS")
    parser.add_argument("config", help="signoff/NAME.toml")
    parser.add_argument("--netlist", help="extracted netlist whose cells must hold the same transistors")
    parser.add_argument("--folders", nargs="+", default=list(CELL_FOLDERS), help="where parameter files are")
    args = parser.parse_args(argv)

    worst, without, errors = Fraction(0), 0, []
    try:
        cells = cells_of(args.config)
        extracted = subcircuits(args.netlist) & set(cells) if args.netlist else set()
        if args.netlist and not extracted:
            raise CheckError(f"{args.netlist}: holds none of the cells of {args.config}")
    except CheckError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    for name, gds in cells.items():
        try:
            if not gds:
                raise CheckError(f"{name}: no layout")
            netlist = args.netlist if name in extracted else None
            offset, bad, count = judge(gds, parameters(name, args.folders), netlist)
        except (CheckError, ParamError) as error:
            errors.append(str(error))
            continue
        print(f"{name}: centroids {float(offset):g} nm apart, {bad} of {count} rows without end dummies")
        worst = max(worst, offset)
        without += bad

    if errors:
        for error in errors:
            print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"centroid_offset_um = {float(worst / 1000):.9g}")
    print(f"rows_without_end_dummies = {without}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
