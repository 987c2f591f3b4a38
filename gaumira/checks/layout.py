import argparse
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from gaumira.checks import CheckError
from gaumira.checks.centroid import Mirror, offset_nm
from gaumira.checks.dummies import rows, rows_without_end_dummies
from gaumira.checks.extract import extract
from gaumira.checks.mim import MimArray, mim_faults
from gaumira.checks.rings import Ring, ring_faults
from gaumira.checks.netlist import agrees, subcircuits
from gaumira.mim_plan import BOTTOM, top_net
from gaumira.params import BODY_TAP, GUARD_TAP, ParamError, load_cell
from gaumira.plan import BODY, GUARD, SOURCE

CELL_FOLDERS = ("cells", "tests/cases/placements")


def rings_of(params):
    if params.ring == "none":
        return []
    body = Ring(kind=BODY_TAP[params.polarity], net=BODY)
    if params.ring == "double":
        return [body, Ring(kind=GUARD_TAP[params.polarity], net=GUARD)]
    return [body]


@dataclass(frozen=True)
class Promised:
    mirrors: list
    sources: set
    rings: list
    arrays: list = ()


def described(params):
    """Mirrors, dummy-tie nets, rings and MIM arrays that a cell's parameters promise."""
    if params.primitive == "mirror":
        return Promised([Mirror(gate="G", source=SOURCE, devices=len(params.ratio))], {SOURCE}, rings_of(params))
    if params.primitive == "mim_array":
        tops = tuple(top_net(device) for device in range(len(params.ratio)))
        array = MimArray(tops=tops, units=tuple(params.ratio), bottom=BOTTOM, width_nm=params.w_nm,
                         length_nm=params.l_nm, rings=params.dummies)
        return Promised([], set(), [], [array])
    raise CheckError(f"{params.name}: no layout checks for primitive {params.primitive}")


@dataclass(frozen=True)
class Judged:
    offset_nm: Fraction
    rows: int
    rows_without_end_dummies: int
    ring_gaps: int
    rings_untied: int
    arrays: list = ()


def judge(gds, params, netlist=None):
    extraction = extract(gds)
    if extraction.cell != params.name:
        raise CheckError(f"{params.name}: {gds} has top cell {extraction.cell}")
    if netlist:
        agrees(extraction, netlist)
    promised = described(params)
    arrays = [mim_faults(extraction, array) for array in promised.arrays]
    # a cell without transistors, such as a MIM array, has no rows, mirrors or rings to judge
    if not promised.mirrors and not promised.sources and not promised.rings:
        return Judged(Fraction(0), 0, 0, 0, 0, arrays)
    offset = max(offset_nm(extraction, mirror) for mirror in promised.mirrors)
    bad = rows_without_end_dummies(extraction, promised.sources)
    gaps, untied = ring_faults(extraction, promised.rings)
    return Judged(offset, len(rows(extraction)), len(bad), len(gaps), len(untied), arrays)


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
                                     description="centroid, end-dummy and ring checks of every cell's GDS")
    parser.add_argument("config", help="signoff/NAME.toml")
    parser.add_argument("--netlist", help="extracted netlist whose cells must hold the same transistors")
    parser.add_argument("--folders", nargs="+", default=list(CELL_FOLDERS), help="where parameter files are")
    args = parser.parse_args(argv)

    worst, errors = Fraction(0), []
    counts = {"rows_without_end_dummies": 0, "ring_gaps": 0, "rings_untied": 0}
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
            judged = judge(gds, parameters(name, args.folders), netlist)
        except (CheckError, ParamError) as error:
            errors.append(str(error))
            continue
        if judged.arrays:
            for found in judged.arrays:
                print(f"{name}: {found.rows} rows of {found.columns} MIM units, {found.dummies} of them dummies, "
                      f"no transistors, as the parameters promise")
        else:
            print(f"{name}: centroids {float(judged.offset_nm):g} nm apart, "
                  f"{judged.rows_without_end_dummies} of {judged.rows} rows without end dummies, "
                  f"{judged.ring_gaps} rings open, {judged.rings_untied} untied")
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
