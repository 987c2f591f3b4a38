import argparse
import os
import sys

import klayout.db as kdb

from gaumira.tech import LAYERS

LEF_NAMES = {"li": "li1"}
METALS = [(LEF_NAMES.get(metal, metal), LAYERS[metal][0]) for metal in ("li", "met1", "met2", "met3", "met4")]
DRAWING = LAYERS["met1"][1]
PIN = LAYERS["met1.pin"][1]
LABEL = LAYERS["met1.label"][1]

POWER_NAMES = {"VDD", "VPWR"}
GROUND_NAMES = {"VSS", "VGND"}


class LefError(Exception):
    pass


def microns(value):
    sign = "-" if value < 0 else ""
    whole, frac = divmod(abs(value), 1000)
    return f"{sign}{whole}.{frac:03d}"


def point_text(x, y):
    return f"{microns(x)} {microns(y)}"


def where(box):
    return f"({point_text(box.left, box.bottom)}; {point_text(box.right, box.top)})"


def read_layout(gds_path):
    if not os.path.isfile(gds_path):
        raise LefError(f"{gds_path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as exc:
        raise LefError(f"{gds_path}: cannot read layout ({exc})") from None
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LefError(f"{gds_path}: database unit is {layout.dbu} um, expected 0.001")
    return layout


def top_cell(layout, gds_path, cell_name=None):
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LefError(f"{gds_path}: no cell named {cell_name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise LefError(f"{gds_path}: expected one top cell, found {names}; use --cell")
    return tops[0]


def layer_region(layout, cell, layer, datatype, flat):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    if flat:
        return kdb.Region(cell.begin_shapes_rec(index))
    return kdb.Region(cell.shapes(index))


def layer_labels(layout, cell, layer):
    index = layout.find_layer(layer, LABEL)
    if index is None:
        return []
    labels = []
    for shape in cell.shapes(index).each(kdb.Shapes.STexts):
        text = shape.text
        labels.append((text.string, kdb.Point(text.x, text.y)))
    return labels


def rectangles(region, layer_name, origin):
    boxes = []
    for polygon in region.merged().each():
        if not polygon.is_rectilinear():
            raise LefError(f"non-manhattan shape on {layer_name} at {where(polygon.bbox())}")
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_simple):
            box = piece.bbox()
            boxes.append(box.moved(-origin.x, -origin.y))
    boxes.sort(key=lambda box: (box.bottom, box.left, box.top, box.right))
    return boxes


def find_ports(layout, cell, wanted=None):
    # ports come from the top cell alone so that the pins of placed
    # subcells do not turn into pins of the block
    ports = {}
    for layer_name, layer in METALS:
        pins = layer_region(layout, cell, layer, PIN, flat=False).merged()
        labels = layer_labels(layout, cell, layer)
        # with the ports named, other labels name inner nets and carry no pin shape
        if wanted is not None:
            inner = [(name, position) for name, position in labels if name not in wanted]
            for name, position in inner:
                if any(shape.inside(position) for shape in pins.each()):
                    raise LefError(f"inner net label {name} on {layer_name} at "
                                   f"{point_text(position.x, position.y)} lies on a pin shape")
            labels = [(name, position) for name, position in labels if name in wanted]

        for name, position in labels:
            place = f"on {layer_name} at {point_text(position.x, position.y)}"
            if not name or any(ch.isspace() for ch in name):
                raise LefError(f"label {name!r} {place} is not a valid pin name")
            if not any(shape.inside(position) for shape in pins.each()):
                raise LefError(f"label {name} {place} has no pin shape under it")

        for shape in pins.each():
            place = f"on {layer_name} at {where(shape.bbox())}"
            names = sorted({name for name, position in labels if shape.inside(position)})
            if not names:
                raise LefError(f"pin shape {place} has no label")
            if len(names) > 1:
                raise LefError(f"pin shape {place} carries labels {', '.join(names)}")
            ports.setdefault(names[0], {}).setdefault(layer_name, kdb.Region()).insert(shape)

        drawn = layer_region(layout, cell, layer, DRAWING, flat=True)
        bare = pins - drawn
        if not bare.is_empty():
            place = f"on {layer_name} at {where(bare.bbox())}"
            raise LefError(f"pin shape {place} is not covered by drawn metal")
    if wanted is not None and set(ports) != set(wanted):
        raise LefError(f"ports {', '.join(sorted(set(wanted) - set(ports)))} have no pin")
    return ports


def pin_use(name):
    if name.upper() in POWER_NAMES:
        return "POWER"
    if name.upper() in GROUND_NAMES:
        return "GROUND"
    return "SIGNAL"


def rect_line(box, indent):
    return f"{indent}RECT {point_text(box.left, box.bottom)} {point_text(box.right, box.top)} ;"


def abstract(gds_path, cell_name=None, wanted=None):
    layout = read_layout(gds_path)
    cell = top_cell(layout, gds_path, cell_name)
    name = cell.name

    bbox = cell.bbox()
    if bbox.empty():
        raise LefError(f"{gds_path}: cell {name} is empty")

    # every coordinate is shifted so the bbox starts at 0,0 and FOREIGN
    # gives where the GDS origin then lies
    origin = bbox.p1
    ports = find_ports(layout, cell, wanted)

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
    ]
    if origin.x == 0 and origin.y == 0:
        lines.append(f"  FOREIGN {name} ;")
    else:
        lines.append(f"  FOREIGN {name} {point_text(-origin.x, -origin.y)} ;")
    lines += [
        "  ORIGIN 0 0 ;",
        f"  SIZE {microns(bbox.width())} BY {microns(bbox.height())} ;",
        "  SYMMETRY X Y ;",
    ]

    for pin_name in sorted(ports):
        lines += [
            f"  PIN {pin_name}",
            "    DIRECTION INOUT ;",
            f"    USE {pin_use(pin_name)} ;",
            "    PORT",
        ]
        for layer_name, _ in METALS:
            region = ports[pin_name].get(layer_name)
            if region is None:
                continue
            lines.append(f"      LAYER {layer_name} ;")
            lines += [rect_line(box, "        ") for box in rectangles(region, layer_name, origin)]
        lines += ["    END", f"  END {pin_name}"]

    obstruction = []
    for layer_name, layer in METALS:
        drawn = layer_region(layout, cell, layer, DRAWING, flat=True)
        if drawn.is_empty():
            continue
        obstruction.append(f"    LAYER {layer_name} ;")
        obstruction += [rect_line(box, "      ") for box in rectangles(drawn, layer_name, origin)]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, lef_path, cell_name=None, wanted=None):
    text = abstract(gds_path, cell_name, wanted)

    os.makedirs(os.path.dirname(os.path.abspath(lef_path)), exist_ok=True)
    temp_path = f"{lef_path}.tmp"
    try:
        with open(temp_path, "w") as stream:
            stream.write(text)
        os.replace(temp_path, lef_path)
    except BaseException:
        if os.path.exists(temp_path):
            os.unlink(temp_path)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gaumira.lef",
        description="Write a LEF 5.8 abstract of a GDS cell.",
    )
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cell")
    parser.add_argument("--ports", nargs="+", help="the only labels that are pins; others name inner nets")
    args = parser.parse_args(argv)

    try:
        write_lef(args.gds, args.output, args.cell, args.ports)
    except (LefError, OSError) as exc:
        print(f"lef: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
