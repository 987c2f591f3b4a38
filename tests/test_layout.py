import klayout.db as db
import pytest

from gaumira.build import DRAWERS
from gaumira.checks.extract import extract
from gaumira.geometry import Canvas
from gaumira.mos import HEAD_POLY, STRAP_PITCH
from gaumira.params import check, load_cell
from gaumira.plan import PAIR_GATES, junctions
from gaumira.tech import GRID, LAYERS, rule
from tests.conftest import CELL_FILES, DEVICE_FILES, loaded_packages, npc_short

PAIR_FILES = [path for path in DEVICE_FILES if load_cell(path).primitive == "diffpair"]
UNIT_FILES = [path for path in DEVICE_FILES if load_cell(path).primitive == "unit_array"]


@pytest.fixture(scope="module", params=DEVICE_FILES, ids=lambda path: path.stem)
def drawn(request):
    params = load_cell(request.param)
    canvas, plan = DRAWERS[params.primitive](params)
    return params, plan, canvas


def region(canvas, layer):
    return canvas.region(layer).merged()


@pytest.mark.parametrize("path", CELL_FILES, ids=lambda path: path.stem)
def test_on_grid_at_origin(path):
    params = load_cell(path)
    canvas, _ = DRAWERS[params.primitive](params)
    box = canvas.bbox()
    assert (box.left, box.bottom) == (0, 0)
    for layer in LAYERS:
        for polygon in canvas.region(layer).each():
            for point in polygon.each_point_hull():
                assert point.x % GRID == 0 and point.y % GRID == 0, (layer, point)


def test_one_labelled_pin_per_port(drawn):
    _, plan, canvas = drawn
    pins = canvas.region("met1.pin")
    texts = list(canvas.cell.shapes(canvas.index["met1.label"]).each())
    names = sorted(shape.text.string for shape in texts)
    assert names == sorted(plan.ports)
    for shape in texts:
        point = shape.text.trans.disp
        assert pins.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count() == 1
    assert (pins - canvas.region("met1")).is_empty()


def test_gates_match_the_plan(drawn):
    params, plan, canvas = drawn
    gates = (region(canvas, "poly") & region(canvas, "diff")).merged()
    assert gates.count() == len(plan.fingers)
    for gate in gates.each():
        box = gate.bbox()
        assert (box.width(), box.height()) == (params.l_nm, params.w_nm)


def test_junctions_match_the_drawn_strips(drawn):
    params, plan, canvas = drawn
    strips = region(canvas, "diff") - region(canvas, "poly")
    shares = [junction for row in plan.rows for junction in junctions(row, params.w)]
    assert strips.count() == sum(len(row.strips) for row in plan.rows)
    assert sum(junction.ad + junction.As for junction in shares) == pytest.approx(strips.area() / 1e6)
    assert sum(junction.pd + junction.ps for junction in shares) == pytest.approx(strips.perimeter() / 1e3)


def test_one_diffusion_per_row(drawn):
    _, plan, canvas = drawn
    assert region(canvas, "diff").count() == len(plan.rows)


def test_wells_and_markers_enclose_the_devices(drawn):
    params, _, canvas = drawn
    active = region(canvas, "diff") + region(canvas, "tap")
    ntap = region(canvas, "tap") & region(canvas, "nsdm")
    ptap = region(canvas, "tap") & region(canvas, "psdm")
    assert (active - region(canvas, "hvi")).is_empty()
    assert (region(canvas, "tap") - ntap - ptap).is_empty()
    assert (ntap - region(canvas, "nwell")).is_empty()
    assert (ptap & region(canvas, "nwell")).is_empty()
    if params.polarity == "p":
        assert (region(canvas, "diff") - region(canvas, "nwell")).is_empty()
        assert (region(canvas, "diff") - region(canvas, "psdm")).is_empty()
    else:
        assert (region(canvas, "diff") & region(canvas, "nwell")).is_empty()
        assert (region(canvas, "diff") - region(canvas, "nsdm")).is_empty()
        assert (region(canvas, "diff") - region(canvas, "hvntm")).is_empty()
    assert (region(canvas, "nsdm") & region(canvas, "psdm")).is_empty()


def test_npc_encloses_every_poly_contact(drawn):
    _, _, canvas = drawn
    short, contacts = npc_short(canvas.layout, canvas.cell)
    assert contacts > 0 and short == 0


# npc 100 or 95 nm past the right contact's right side (one short), or below both contacts (two)
@pytest.mark.parametrize("side, gap, short", [("right", 100, 0), ("right", 95, 1), ("bottom", 100, 0),
                                              ("bottom", 95, 2)])
def test_npc_short_of_a_contact(side, gap, short):
    canvas = Canvas("npc_case")
    canvas.box("poly", -100, -100, 1000, 370)
    canvas.box("licon", 100, 100, 270, 270)
    canvas.box("licon", 600, 100, 770, 270)
    if side == "right":
        canvas.box("npc", 0, 0, 770 + gap, 370)
    else:
        canvas.box("npc", 0, 100 - gap, 870, 370)
    assert npc_short(canvas.layout, canvas.cell) == (short, 2)


def test_npc_missing_over_a_contact():
    canvas = Canvas("npc_case")
    canvas.box("poly", 0, 0, 1000, 370)
    canvas.box("licon", 100, 100, 270, 270)
    assert npc_short(canvas.layout, canvas.cell)[0] > 0


def test_ring_is_one_tap_around_every_row(drawn):
    params, plan, canvas = drawn
    body, guard = ("psdm", "nsdm") if params.polarity == "n" else ("nsdm", "psdm")
    taps = (region(canvas, "tap") & region(canvas, body)).merged()
    outer = (region(canvas, "tap") & region(canvas, guard)).merged()
    if params.ring == "none":
        # strips under, between and over the rows, none of them closed
        strips = sorted((polygon.bbox() for polygon in taps.each()), key=lambda box: box.bottom)
        rows = sorted((polygon.bbox() for polygon in region(canvas, "diff").each()), key=lambda box: box.bottom)
        assert len(strips) == len(rows) + 1 == len(plan.rows) + 1
        assert taps.holes().is_empty() and outer.is_empty()
        for below, row, above in zip(strips, rows, strips[1:]):
            assert below.top < row.bottom and row.top < above.bottom
            assert below.left < row.left and row.right < below.right
        return
    assert taps.count() == 1
    assert taps.holes().count() == len(plan.rows)
    assert (region(canvas, "diff") - taps.holes()).is_empty()
    if params.ring == "double":
        assert outer.count() == 1 and outer.holes().count() == 1
        assert (taps - outer.holes()).is_empty()
    else:
        assert outer.is_empty()


def test_rows_line_up(drawn):
    _, plan, canvas = drawn
    rows = {}
    for gate in (region(canvas, "poly") & region(canvas, "diff")).each():
        box = gate.bbox()
        rows.setdefault(box.bottom, []).append(box.left)
    assert len(rows) == len(plan.rows)
    assert len({tuple(sorted(lefts)) for lefts in rows.values()}) == 1


def test_transistors_are_wired_as_planned(drawn, tmp_path):
    params, plan, canvas = drawn
    gds = tmp_path / f"{params.name}.gds"
    canvas.write(gds)
    found = sorted(extract(gds).gates, key=lambda gate: (gate.box[1], gate.box[0]))
    planned = [finger for row in plan.rows for finger in row.fingers]
    assert len(found) == len(planned)
    for gate, finger in zip(found, planned):
        assert (gate.gate, gate.ends) == (finger.g, tuple(sorted((finger.d, finger.s)))), (gate.name, finger)


@pytest.mark.parametrize("path", PAIR_FILES, ids=lambda path: path.stem)
def test_each_pair_gate_reaches_its_own_strap(path):
    params = load_cell(path)
    canvas, plan = DRAWERS[params.primitive](params)
    diffusions = sorted((box.bottom, box.top) for box in (shape.bbox() for shape in region(canvas, "diff").each()))
    heads = {}
    for polygon in region(canvas, "poly").each():
        box = polygon.bbox()
        row = next(index for index, (low, high) in enumerate(diffusions) if low < box.top and box.bottom < high)
        heads.setdefault(row, []).append((box.left, box.top - diffusions[row][1]))
    for index, row in enumerate(plan.rows):
        reach = [top for _, top in sorted(heads[index])]
        for finger, top in zip(row.fingers, reach, strict=True):
            if finger.g in PAIR_GATES:
                assert top == HEAD_POLY + PAIR_GATES.index(finger.g) * STRAP_PITCH
            elif finger.device != "dummy":
                assert top == HEAD_POLY


@pytest.mark.parametrize("path", UNIT_FILES, ids=lambda path: path.stem)
def test_unit_array_is_drawn_inside_its_dummy_border(path, tmp_path):
    params = load_cell(path)
    canvas, plan = DRAWERS[params.primitive](params)
    gds = tmp_path / f"{params.name}.gds"
    canvas.write(gds)
    rows = {}
    for gate in extract(gds).gates:
        rows.setdefault(gate.box[1], []).append(gate)
    rows = [sorted(gates, key=lambda gate: gate.box[0]) for _, gates in sorted(rows.items())]
    ends = max(params.dummies, params.fingers)
    assert len(rows) == len(plan.rows)
    assert {gate.gate for gate in rows[0] + rows[-1]} == {"S"}
    for gates in rows[1:-1]:
        nets = [gate.gate for gate in gates]
        assert nets[:ends] == nets[-ends:] == ["S"] * ends
        assert "G" in nets


@pytest.mark.parametrize("device, ring, taps", [
    ("pfet_g5v0d10v5", "none", 4), ("pfet_g5v0d10v5", "ntap", 1), ("pfet_g5v0d10v5", "double", 2),
    ("nfet_g5v0d10v5", "none", 4), ("nfet_g5v0d10v5", "ptap", 1), ("nfet_g5v0d10v5", "double", 2)])
def test_unit_array_takes_every_ring_of_its_device(device, ring, taps):
    params = check("units", dict(primitive="unit_array", device=device, w=1.0, l=1.0, fingers=2, ratio=[1, 1, 2],
                                 pattern="abba", ring=ring))
    canvas, plan = DRAWERS[params.primitive](params)
    assert len(plan.rows) == 3
    assert region(canvas, "tap").count() == taps
    assert (region(canvas, "diff") - region(canvas, "hvi")).is_empty()
    labels = {shape.text.string for shape in canvas.cell.shapes(canvas.index["met1.label"]).each()}
    assert ("B" in labels, "GR" in labels) == (True, ring == "double")


# latch-up reach of cells without a ring

RINGLESS_FILES = [path for path in DEVICE_FILES if load_cell(path).ring == "none"]
BODY_IMPLANT = {"n": "psdm", "p": "nsdm"}


def out_of_reach(gds, polarity):
    """Diffusion out of the latch-up reach of every body tap contact, grown as a square from its centre."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def drawn(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    contacts = drawn("licon") & drawn("tap") & drawn(BODY_IMPLANT[polarity])
    reach = contacts.sized(rule("latchup_tap_reach") - rule("licon_size") // 2)
    return drawn("diff") - reach


@pytest.mark.parametrize("path", RINGLESS_FILES, ids=lambda path: path.stem)
def test_every_diffusion_of_a_ringless_cell_lies_within_the_tap_reach(path, tmp_path):
    params = load_cell(path)
    canvas, _ = DRAWERS[params.primitive](params)
    gds = tmp_path / f"{params.name}.gds"
    canvas.write(gds)
    assert out_of_reach(gds, params.polarity).is_empty()


# the strip over a 20 um row moved up until the middle of the row lies this far from both strips
@pytest.mark.parametrize("far, holds", [(14900, True), (15100, False)])
def test_a_moved_strip_holds_inside_the_reach_and_fails_past_it(far, holds, tmp_path):
    params = load_cell(next(path for path in RINGLESS_FILES if path.stem == "ringless_n2x8_w20"))
    canvas, _ = DRAWERS[params.primitive](params)
    strips = sorted((polygon.bbox() for polygon in region(canvas, "tap").each()), key=lambda box: box.bottom)
    low, high = strips[0], strips[-1]
    shift = low.center().y + 2 * far - high.center().y
    band = db.Box(canvas.bbox().left, high.bottom - 200, canvas.bbox().right, high.top + 200)
    for index in canvas.index.values():
        for shape in list(canvas.cell.shapes(index).each()):
            if band.contains(shape.bbox().p1) and band.contains(shape.bbox().p2):
                shape.transform(db.Trans(0, shift))
    gds = tmp_path / f"{params.name}.gds"
    canvas.write(gds)
    assert out_of_reach(gds, params.polarity).is_empty() == holds


def test_layout_side_loads_no_hdl21():
    loaded = loaded_packages("gaumira.build", "gaumira.lef", "gaumira.mirror", "gaumira.diffpair")
    assert "klayout" in loaded
    assert not loaded & {"hdl21", "sky130_hdl21"}
