import argparse
import sys
from pathlib import Path

from gaumira.mim_plan import plan_mim
from gaumira.netlist import MODULES, spice_text
from gaumira.netlist.route import route_module
from gaumira.params import load_cell
from gaumira.plan import plan_cell

PLANNERS = {"mirror": plan_cell, "diffpair": plan_cell, "unit_array": plan_cell, "mim_array": plan_mim}


def cell_module(path):
    params = load_cell(path)
    if params.primitive == "shielded_route":
        return route_module(params)
    if params.primitive not in MODULES:
        raise ValueError(f"{params.name}: no netlist generator for primitive {params.primitive!r}")
    return MODULES[params.primitive](params, PLANNERS[params.primitive](params))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gaumira.netlist",
                                     description="write the spice netlist of a gaumira cell")
    parser.add_argument("cell", type=Path, help="cell file, cells/NAME.toml")
    parser.add_argument("-o", "--output", type=Path, required=True, help="spice file to write")
    args = parser.parse_args(argv)
    try:
        text = spice_text(cell_module(args.cell))
    except ValueError as error:
        parser.exit(2, f"{parser.prog}: error: {error}\n")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
