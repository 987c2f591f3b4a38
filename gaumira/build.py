import argparse
import sys
from pathlib import Path

from gaumira.diffpair import draw_diffpair
from gaumira.mim_array import draw_mim_array
from gaumira.mirror import draw_mirror
from gaumira.route import draw_route
from gaumira.params import ParamError, load_cell

# a unit array is drawn as a mirror, its dummy rows included in the plan
DRAWERS = {"mirror": draw_mirror, "diffpair": draw_diffpair, "unit_array": draw_mirror, "mim_array": draw_mim_array,
           "shielded_route": draw_route}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gaumira.build", description="draw a cell's layout")
    parser.add_argument("cell", help="cells/NAME.toml")
    parser.add_argument("-o", "--output", required=True, help="GDS to write")
    args = parser.parse_args(argv)
    try:
        params = load_cell(args.cell)
        canvas, _ = DRAWERS[params.primitive](params)
    except ParamError as error:
        print(f"gaumira.build: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(output.stem + ".tmp.gds")
    canvas.write(temporary)
    temporary.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
