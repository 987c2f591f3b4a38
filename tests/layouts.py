"""Small synthetic layouts from a TOML description, for the layout checks' tests.

A row is one diffusion with gates at fixed positions: a strip of STRIP nm, then a gate
of l nm, and so on. Each strip and gate is wired in li to a labelled met1 bus of its
net, strips above the row and gates below it, so rows must lie 8 um apart. The layouts
are not meant to be DRC clean. A [[ring]] is a tap ring around a box, tied by one
contact to a labelled met1 pad unless tied = false, a [[wire]] is a box of metal with the
label of its net near its left end, and a [[box]] adds one box on a layer.
"""
import tomllib
from pathlib import Path

import klayout.db as db

from gaumira.tech import DBU_UM, LAYERS

STRIP = 500
OVERHANG = 200
CONTACT = 170
BUS = 200
BUS_PITCH = 400
CLEAR = 400
RING = 400

CASES = Path(__file__).resolve().parent / "cases" / "layouts"


def _row_boxes(row):
    """Boxes of one row in its own frame (u along the row, v across it), by layer."""
    w, l = row["w"], row["l"]
    gates, strips = row["gates"], row["strips"]
    shifts = row.get("shift", [0] * len(gates))
    if len(strips) != len(gates) + 1 or len(shifts) != len(gates):
        raise ValueError(f"row {row}: {len(gates)} gates need {len(gates) + 1} strips and as many shifts")
    length = len(gates) * (STRIP + l) + STRIP
    boxes = {"diff": [(0, 0, length, w)], "poly": [], "licon": [], "li": [], "mcon": [], "met1": [], "label": []}
    boxes[row.get("implant", "psdm")] = [(-CLEAR, -CLEAR, length + CLEAR, w + CLEAR)]

    # buses above for strips, below for gates
    top = {net: w + CLEAR + index * BUS_PITCH for index, net in enumerate(sorted(set(strips)))}
    bottom = {net: -OVERHANG - CLEAR - BUS - index * BUS_PITCH for index, net in enumerate(sorted(set(gates)))}
    for net in set(strips):
        boxes["met1"].append((0, top[net], length, top[net] + BUS))
        boxes["label"].append((net, length // 2, top[net] + BUS // 2))
    for net in set(gates):
        boxes["met1"].append((0, bottom[net], length, bottom[net] + BUS))
        boxes["label"].append((net, length // 2, bottom[net] + BUS // 2))

    # strips
    for index, net in enumerate(strips):
        centre = index * (STRIP + l) + STRIP // 2
        half = CONTACT // 2
        boxes["licon"].append((centre - half, w // 2 - half, centre + half, w // 2 + half))
        boxes["li"].append((centre - half, w // 2 - half, centre + half, top[net] + BUS))
        boxes["mcon"].append((centre - half, top[net] + 15, centre + half, top[net] + 15 + CONTACT))

    # gates
    for index, (net, shift) in enumerate(zip(gates, shifts)):
        left = index * (STRIP + l) + STRIP + shift
        centre = left + l // 2
        half = CONTACT // 2
        boxes["poly"].append((left, -OVERHANG - CLEAR // 2 - CONTACT, left + l, w + OVERHANG))
        contact = -OVERHANG - CLEAR // 2 - CONTACT
        boxes["licon"].append((centre - half, contact, centre + half, contact + CONTACT))
        boxes["li"].append((centre - half, bottom[net], centre + half, contact + CONTACT))
        boxes["mcon"].append((centre - half, bottom[net] + 15, centre + half, bottom[net] + 15 + CONTACT))
    return boxes


def draw(description, path):
    """Write the layout that a description (a dict as read from TOML) gives."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    cell = layout.create_cell(description.get("name", "case"))
    index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    for row in description.get("row", []):
        x0, y0 = row["origin"]
        vertical = row.get("vertical", False)
        for layer, shapes in _row_boxes(row).items():
            for shape in shapes:
                if layer == "label":
                    text, u, v = shape
                    x, y = (v, u) if vertical else (u, v)
                    cell.shapes(index["met1.label"]).insert(db.Text(text, db.Trans(x0 + x, y0 + y)))
                    continue
                u0, v0, u1, v1 = shape
                if vertical:
                    u0, v0, u1, v1 = v0, u0, v1, u1
                cell.shapes(index[layer]).insert(db.Box(x0 + u0, y0 + v0, x0 + u1, y0 + v1))
    for ring in description.get("ring", []):
        _ring(cell, index, ring)
    for wire in description.get("wire", []):
        x0, y0, x1, y1 = wire["at"]
        cell.shapes(index[wire["layer"]]).insert(db.Box(x0, y0, x1, y1))
        if "net" in wire:
            cell.shapes(index[f"{wire['layer']}.label"]).insert(db.Text(wire["net"], db.Trans(x0 + 100, (y0 + y1) // 2)))
    for extra in description.get("box", []):
        cell.shapes(index[extra["layer"]]).insert(db.Box(*extra["at"]))
    layout.write(str(path))
    return path


def _ring(cell, index, ring):
    """A tap ring of width RING around the box, tied by one contact stack to a labelled met1 pad."""
    x0, y0, x1, y1 = ring["at"]
    width = ring.get("width", RING)
    tap = db.Region(db.Box(x0, y0, x1, y1)) - db.Region(db.Box(x0 + width, y0 + width, x1 - width, y1 - width))
    for gap in ring.get("gaps", []):
        tap -= db.Region(db.Box(*gap))
    cell.shapes(index["tap"]).insert(tap)
    implant = "psdm" if ring["kind"] == "ptap" else "nsdm"
    cell.shapes(index[implant]).insert(tap.sized(125))

    # tie on the top side
    middle, centre = (x0 + x1) // 2, y1 - width // 2
    half = CONTACT // 2
    if ring.get("tied", True):
        cell.shapes(index["licon"]).insert(db.Box(middle - half, centre - half, middle + half, centre + half))
    cell.shapes(index["li"]).insert(db.Box(middle - 2 * half, centre - 2 * half, middle + 2 * half, centre + 2 * half))
    cell.shapes(index["mcon"]).insert(db.Box(middle - half, centre - half, middle + half, centre + half))
    cell.shapes(index["met1"]).insert(db.Box(middle - 2 * half, centre - 2 * half, middle + 2 * half, centre + 2 * half))
    cell.shapes(index["met1.label"]).insert(db.Text(ring["net"], db.Trans(middle, centre)))


def load(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def case(name, path, cell=None, **changes):
    """Draw tests/cases/layouts/NAME.toml, with rows changed by index: changes = {"shift1": [...]}."""
    description = load(name)
    if cell:
        description["name"] = cell
    for key, value in changes.items():
        field, row = key[:-1], int(key[-1])
        description["row"][row][field] = value
    return draw(description, path)


def listing(folder, names):
    """A configuration that lists the cells by name, each with its GDS in the folder."""
    listed = ", ".join(f'"{name}"' for name in names)
    path = folder / "config.toml"
    path.write_text(f'[library]\ncells = [{listed}]\nlayout = "{folder}/{{cell}}.gds"\n')
    return path
