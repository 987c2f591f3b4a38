from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from gaumira.checks import CheckError
from gaumira.tech import DBU_UM, LAYERS

CUTS = (("poly", "licon"), ("nsd", "licon"), ("psd", "licon"), ("tap", "licon"), ("licon", "li"),
        ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"),
        ("via2", "met3"), ("met3", "via3"), ("via3", "met4"), ("capm", "mimcc"), ("mimcc", "met4"))
LABELLED = ("li", "met1", "met2", "met3", "met4")


@dataclass(frozen=True)
class Gate:
    """One extracted transistor: its nets and the gate area's moments in nm."""
    name: str
    kind: str
    gate: str
    ends: tuple
    area: int
    moment_x: Fraction
    moment_y: Fraction
    box: tuple
    island: int


@dataclass(frozen=True)
class Tap:
    """One merged piece of tap under one implant, with the nets that reach it."""
    kind: str
    polygon: object
    nets: frozenset


@dataclass(frozen=True)
class Plate:
    """One MIM capacitor: capm over met3, with the nets of its top and bottom plates."""
    name: str
    top: str
    bottom: str
    box: tuple


@dataclass(frozen=True)
class Extraction:
    cell: str
    gates: list
    nets: set
    taps: list = ()
    wires: dict = None
    pieces: Counter = None
    plates: list = ()


def _ring(points):
    area2, moment_x6, moment_y6 = 0, 0, 0
    count = len(points)
    for index in range(count):
        x0, y0 = points[index]
        x1, y1 = points[(index + 1) % count]
        cross = x0 * y1 - x1 * y0
        area2 += cross
        moment_x6 += (x0 + x1) * cross
        moment_y6 += (y0 + y1) * cross
    if area2 < 0:
        area2, moment_x6, moment_y6 = -area2, -moment_x6, -moment_y6
    return area2, moment_x6, moment_y6


def moments(region):
    """Area and first moments of a region, exact, in nm."""
    area2, moment_x6, moment_y6 = 0, 0, 0
    for polygon in region.each_merged():
        rings = [[(point.x, point.y) for point in polygon.each_point_hull()]]
        holes = [[(point.x, point.y) for point in polygon.each_point_hole(hole)] for hole in range(polygon.holes())]
        for sign, points in [(1, rings[0])] + [(-1, hole) for hole in holes]:
            a, mx, my = _ring(points)
            area2 += sign * a
            moment_x6 += sign * mx
            moment_y6 += sign * my
    return Fraction(area2, 2), Fraction(moment_x6, 6), Fraction(moment_y6, 6)


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such layout")
    if path.stat().st_size == 0:
        raise CheckError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise CheckError(f"{path}: database unit {layout.dbu} um, expected {DBU_UM}")
    return layout, tops[0]


def extract(path):
    """Transistors of a GDS by KLayout's netlist extraction, with nets named by their labels."""
    layout, top = read_layout(path)
    return extract_cell(layout, top, path)


def extract_cell(layout, cell, path, own_labels=False):
    """Extraction of one cell of a layout, flattened. With own_labels only the cell's own texts name nets,
    not those of the cells that it places."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    top.copy_tree(cell)
    if own_labels:
        labels = [flat.layer(*LAYERS[f"{metal}.label"]) for metal in LABELLED]
        for index in top.called_cells():
            for layer in labels:
                flat.cell(index).shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    return _extract(flat, top, path)


def _extract(layout, top, path):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ("diff", "tap", "poly", "nsdm", "psdm", "licon", "li", "mcon", "met1",
                           "via", "met2", "via2", "met3", "via3", "met4", "capm")}
    texts = {metal: l2n.make_text_layer(layout.layer(*LAYERS[f"{metal}.label"]), f"{metal}.label")
             for metal in LABELLED}

    # devices
    diff = layers["diff"]
    ndiff, pdiff = diff & layers["nsdm"], diff & layers["psdm"]
    ngate, pgate = ndiff & layers["poly"], pdiff & layers["poly"]
    layers["nsd"], layers["psd"] = ndiff - ngate, pdiff - pgate
    for name in ("nsd", "psd"):
        l2n.register(layers[name], name)
    l2n.register(ngate, "ngate")
    l2n.register(pgate, "pgate")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nfet"), {"SD": layers["nsd"], "G": ngate, "P": layers["poly"]})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("pfet"), {"SD": layers["psd"], "G": pgate, "P": layers["poly"]})

    # via3 on capm contacts the top plate and not the met3 under it, as magic reads it
    capm, via3 = layers["capm"], layers["via3"]
    layers["mimcc"], layers["via3"] = via3 & capm, via3 - capm
    l2n.register(layers["mimcc"], "mimcc")
    l2n.register(layers["via3"], "via3_off_capm")
    l2n.extract_devices(db.DeviceExtractorCapacitor("mim", 1.0), {"P1": capm, "P2": layers["met3"]})

    # connectivity and labels
    for name in ("poly", "nsd", "psd", "tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
                 "met4", "capm", "mimcc"):
        l2n.connect(layers[name])
    for lower, upper in CUTS:
        l2n.connect(layers[lower], layers[upper])
    for metal, text in texts.items():
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"{path}: extraction gave no circuit for {top.name}")
    islands = list(db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).each_merged())
    gates, plates = [], []
    for device in circuit.each_device():
        if device.device_class().name == "mim":
            plates.append(_plate(l2n, device))
            continue
        terminals = {terminal.name: terminal.id() for terminal in device.device_class().terminal_definitions()}
        names = {name: device.net_for_terminal(index).expanded_name() for name, index in terminals.items()}
        shapes = l2n.shapes_of_terminal(device.terminal_ref(terminals["G"]))
        region = db.Region()
        for part in shapes.values():
            region += part
        area, moment_x, moment_y = moments(region)
        if area <= 0:
            raise CheckError(f"{path}: device {device.expanded_name()} has no gate area")
        box = region.bbox()
        inside = [index for index, island in enumerate(islands) if not region.interacting(db.Region(island)).is_empty()]
        if len(inside) != 1:
            raise CheckError(f"{path}: gate of {device.expanded_name()} lies in {len(inside)} diffusions")
        gates.append(Gate(name=device.expanded_name(), kind=device.device_class().name, gate=names["G"],
                          ends=tuple(sorted((names["S"], names["D"]))), area=area, moment_x=moment_x,
                          moment_y=moment_y, box=(box.left, box.bottom, box.right, box.top), island=inside[0]))
    pieces = Counter(net.expanded_name() for net in circuit.each_net())
    nets = set(pieces)
    return Extraction(cell=top.name, gates=gates, nets=nets, taps=_taps(l2n, layout, top, circuit, layers["tap"]),
                      wires=_wires(l2n, circuit, layers), pieces=pieces, plates=plates)


def _wires(l2n, circuit, layers):
    """Metal of every labelled net, by layer; pieces that share a label share an entry."""
    wires = {}
    for net in circuit.each_net():
        name = net.expanded_name()
        if name.startswith("$"):
            continue
        for metal in LABELLED:
            shapes = l2n.shapes_of_net(net, layers[metal], True)
            if not shapes.is_empty():
                wires.setdefault(name, {}).setdefault(metal, db.Region()).insert(shapes)
    return wires


def _plate(l2n, device):
    ends = {}
    region = db.Region()
    for terminal in device.device_class().terminal_definitions():
        ends[terminal.name] = device.net_for_terminal(terminal.id()).expanded_name()
        if terminal.name == "A":
            for part in l2n.shapes_of_terminal(device.terminal_ref(terminal.id())).values():
                region += part
    box = region.bbox()
    return Plate(name=device.expanded_name(), top=ends["A"], bottom=ends["B"],
                 box=(box.left, box.bottom, box.right, box.top))


def _taps(l2n, layout, top, circuit, tap_layer):
    def drawn(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))

    reached = []
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, tap_layer, True)
        if not shapes.is_empty():
            reached.append((net.expanded_name(), shapes))
    taps = []
    tap = drawn("tap")
    for kind, implant in (("ptap", "psdm"), ("ntap", "nsdm")):
        for polygon in (tap & drawn(implant)).each_merged():
            piece = db.Region(polygon)
            names = frozenset(name for name, shapes in reached if not shapes.interacting(piece).is_empty())
            taps.append(Tap(kind=kind, polygon=polygon, nets=names))
    return taps
