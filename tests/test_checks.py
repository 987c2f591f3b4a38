import tomllib
from dataclasses import replace
from fractions import Fraction

import klayout.db as db
import pytest

from gaumira.checks import CheckError
from gaumira.checks.centroid import Mirror, centroid, devices, offset_nm
from gaumira.checks.dummies import rows, rows_without_end_dummies
from gaumira.checks.extract import extract, moments
from gaumira.build import DRAWERS
from gaumira.checks.layout import described, judge, main, rings_of, worst_offset
from gaumira.checks.netlist import agrees, gate_tally
from gaumira.checks.rings import Ring, ring_faults
from gaumira.guard_ring import TAP
from gaumira.mirror import draw_mirror
from gaumira.params import BODY_TAP, check, load_cell
from gaumira.tech import LAYERS
from tests.conftest import DEVICE_FILES, ROOT
from tests.layouts import case, listing

PAIR = Mirror(gate="G", source="S", devices=2)
DIFFPAIR = Mirror(gate=("G1", "G2"), source="S", devices=2)
TAIL = Mirror(gate="TG", source="TS", devices=1)
LIMITS = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
CENTROID_MAX_NM = Fraction(str(next(row["max"] for row in LIMITS["spec"] if row["name"] == "centroid"))) * 1000


def drawn(name, tmp_path, **changes):
    return extract(case(name, tmp_path / f"{name}.gds", **changes))


# geometry

def test_moments_of_an_l_shape():
    region = db.Region(db.Box(0, 0, 300, 100)) + db.Region(db.Box(0, 100, 100, 300))
    area, moment_x, moment_y = moments(region)
    assert area == 50000
    assert (moment_x / area, moment_y / area) == (Fraction(110), Fraction(110))


def test_moments_of_a_ring_subtract_the_hole():
    region = db.Region(db.Box(0, 0, 1000, 1000)) - db.Region(db.Box(0, 0, 500, 500))
    area, moment_x, _ = moments(region)
    assert area == 750000
    assert moment_x / area == Fraction(1750, 3)


# centroid

def test_centroid_matches_the_hand_calculation(tmp_path):
    extraction = drawn("hand_centroid", tmp_path)
    groups = devices(extraction, PAIR)
    assert centroid(groups["D1"]) == (Fraction(4937.5), Fraction(5062.5))
    assert centroid(groups["D2"]) == (Fraction(6250, 3), Fraction(18500, 3))
    assert offset_nm(extraction, PAIR) == Fraction(17125, 6)


@pytest.mark.parametrize("name", ["pair", "pair_vertical"])
def test_common_centroid_gives_zero(name, tmp_path):
    assert offset_nm(drawn(name, tmp_path), PAIR) == 0


# moving one of a device's two gates by 2d moves its centroid by d; x in horizontal rows, y in vertical ones
@pytest.mark.parametrize("name", ["pair", "pair_vertical"])
@pytest.mark.parametrize("gate", [1, 2], ids=["D1", "D2"])
@pytest.mark.parametrize("shift, offset, holds", [(10, 5, True), (20, 10, False), (-10, 5, True), (-20, 10, False)])
def test_one_grid_step_holds_and_two_do_not(name, gate, shift, offset, holds, tmp_path):
    shifts = [0, 0, 0, 0]
    shifts[gate] = shift
    extraction = drawn(name, tmp_path, shift0=shifts)
    assert offset_nm(extraction, PAIR) == offset
    assert (offset_nm(extraction, PAIR) <= CENTROID_MAX_NM) == holds


def test_worst_axis_is_taken_in_both_orders(tmp_path):
    along_x = drawn("pair", tmp_path, shift0=[0, 0, 40, 0], shift1=[0, 0, 0, 0])
    along_y = drawn("pair_vertical", tmp_path, shift0=[0, 0, 40, 0])
    assert offset_nm(along_x, PAIR) == offset_nm(along_y, PAIR) == 20


def test_two_gate_centroid_matches_the_hand_calculation(tmp_path):
    extraction = drawn("hand_diffpair", tmp_path)
    groups = devices(extraction, DIFFPAIR)
    assert sorted(groups) == ["D1", "D2"]
    assert {gate.gate for gate in groups["D1"]} == {"G1"} and {gate.gate for gate in groups["D2"]} == {"G2"}
    assert centroid(groups["D1"]) == (Fraction(7250, 3), Fraction(18500, 3))
    assert centroid(groups["D2"]) == (Fraction(6250, 3), Fraction(18500, 3))
    assert offset_nm(extraction, DIFFPAIR) == Fraction(1000, 3)


def test_the_tail_is_one_device_on_the_pair_source(tmp_path):
    groups = devices(drawn("hand_diffpair", tmp_path), TAIL)
    assert list(groups) == ["S"] and len(groups["S"]) == 2


@pytest.mark.parametrize("mirrors", [[DIFFPAIR, TAIL], [TAIL, DIFFPAIR]], ids=["pair_first", "tail_first"])
def test_the_worst_group_of_a_cell_is_taken_in_both_orders(mirrors, tmp_path):
    assert worst_offset(drawn("hand_diffpair", tmp_path), mirrors) == Fraction(1000, 3)


def test_one_gate_net_in_a_set_is_the_mirror(tmp_path):
    extraction = drawn("hand_centroid", tmp_path)
    assert offset_nm(extraction, Mirror(gate=("G",), source="S", devices=2)) == offset_nm(extraction, PAIR)


def test_crossed_pair_gates_are_refused(tmp_path):
    extraction = drawn("hand_diffpair", tmp_path, gates0=["S", "G2", "G2", "S"])
    with pytest.raises(CheckError, match="device on drain D1 has gates on G1, G2"):
        offset_nm(extraction, DIFFPAIR)


def test_a_missing_second_gate_label_is_refused(tmp_path):
    extraction = drawn("hand_diffpair", tmp_path, gates0=["S", "G1", "G1", "S"], gates1=["S", "G1", "G1", "S"])
    with pytest.raises(CheckError, match="no net labelled G2"):
        offset_nm(extraction, DIFFPAIR)


def test_a_pair_whose_halves_share_a_drain_is_refused(tmp_path):
    extraction = drawn("hand_diffpair", tmp_path, strips0=["S", "D1", "S", "D1", "S"],
                       strips1=["S", "D1", "S", "D1", "S"])
    with pytest.raises(CheckError, match="resolves into 1 devices, its ratio lists 2"):
        offset_nm(extraction, DIFFPAIR)


def test_private_drains_are_refused(tmp_path):
    with pytest.raises(CheckError, match="resolves into 3 devices, its ratio lists 2"):
        offset_nm(drawn("private_drains", tmp_path), PAIR)


def test_fewer_devices_than_the_ratio_are_refused(tmp_path):
    with pytest.raises(CheckError, match="resolves into 2 devices, its ratio lists 3"):
        offset_nm(drawn("pair", tmp_path), Mirror(gate="G", source="S", devices=3))


def test_a_missing_gate_label_is_refused(tmp_path):
    extraction = drawn("pair", tmp_path, gates0=["S", "X", "X", "S"], gates1=["S", "X", "X", "S"])
    with pytest.raises(CheckError, match="no net labelled G"):
        offset_nm(extraction, PAIR)


# end dummies

def test_rows_with_dummies_at_both_ends_pass(tmp_path):
    for name in ("pair", "pair_vertical", "hand_centroid"):
        assert rows_without_end_dummies(drawn(name, tmp_path), {"S"}) == []


def test_a_real_gate_at_the_right_end_fails(tmp_path):
    extraction = drawn("one_end_dummy", tmp_path)
    assert len(rows(extraction)) == 2
    assert len(rows_without_end_dummies(extraction, {"S"})) == 1


@pytest.mark.parametrize("bad", [0, 1])
def test_a_real_gate_at_the_left_end_fails_in_either_row(bad, tmp_path):
    left = {f"gates{bad}": ["G", "S", "G", "G", "S"], f"strips{bad}": ["D1", "S", "D1", "S", "D2", "S"]}
    extraction = drawn("pair", tmp_path, **left)
    assert len(rows_without_end_dummies(extraction, {"S"})) == 1


def test_a_vertical_row_with_a_real_gate_on_top_fails(tmp_path):
    extraction = drawn("pair_vertical", tmp_path, gates1=["S", "G", "G", "G"], strips1=["S", "D2", "S", "D1", "S"])
    assert len(rows_without_end_dummies(extraction, {"S"})) == 1


def test_a_lone_real_gate_fails(tmp_path):
    extraction = drawn("pair", tmp_path, gates1=["G"], strips1=["S", "D1"])
    assert len(rows_without_end_dummies(extraction, {"S"})) == 1


def test_a_diffusion_that_is_no_row_fails(tmp_path):
    extraction = drawn("joined_rows", tmp_path)
    assert rows(extraction) == [None]
    assert len(rows_without_end_dummies(extraction, {"S"})) == 1


def test_tail_dummies_count_on_their_own_source(tmp_path):
    extraction = drawn("hand_diffpair", tmp_path)
    assert rows_without_end_dummies(extraction, {"S", "TS"}) == []
    assert rows_without_end_dummies(extraction, {"S"}) == [2]


def test_unlabelled_dummy_net_is_refused(tmp_path):
    with pytest.raises(CheckError, match="no net labelled VSS"):
        rows_without_end_dummies(drawn("pair", tmp_path), {"VSS"})


# unreadable layouts

def test_missing_layout(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        extract(tmp_path / "absent.gds")


def test_empty_layout(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(CheckError, match="empty file"):
        extract(path)


def test_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(CheckError, match="unreadable layout"):
        extract(path)


def test_layout_with_two_top_cells(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="2 top cells"):
        extract(path)


def test_layout_without_transistors(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="no transistors"):
        rows_without_end_dummies(extract(path), {"S"})


# the drawn cells

PAIR_TABLE = dict(primitive="diffpair", device="nfet_g5v0d10v5", w=2.0, l=1.0, fingers=2, ratio=[2, 2],
                  pattern="abba", ring="ptap")


@pytest.mark.parametrize("tail, groups, sources", [
    (0, [DIFFPAIR], {"S"}),
    (4, [DIFFPAIR, TAIL], {"S", "TS"}),
])
def test_a_diffpair_promises_its_pair_and_its_tail(tail, groups, sources):
    expected = described(check("pair", dict(PAIR_TABLE, tail=tail)))
    assert (expected.mirrors, expected.sources, expected.rings) == (groups, sources, [Ring("ptap", "B")])


UNIT_TABLE = dict(primitive="unit_array", device="pfet_g5v0d10v5", w=2.0, l=8.0, fingers=2,
                  ratio=[1, 2, 4, 8, 16, 31], pattern="centroid2d", ring="double")


def test_a_unit_array_promises_its_weights_as_one_mirror():
    expected = described(check("units", UNIT_TABLE))
    assert expected.mirrors == [Mirror(gate="G", source="S", devices=6)]
    assert (expected.sources, expected.rings) == ({"S"}, [Ring("ntap", "B"), Ring("ptap", "GR")])


def unit_case(tmp_path, joined):
    changes = {"strips1": ["S", "S", "S", "D2", "S", "D1", "S", "D2", "S", "S", "S"]} if joined else {}
    gds = case("unit_private_drains", tmp_path / "units.gds", cell="units", **changes)
    return gds, check("units", dict(UNIT_TABLE, ratio=[1, 2], pattern="BAB", ring="none"))


def test_a_unit_array_with_joined_drains_holds_every_row(tmp_path):
    gds, params = unit_case(tmp_path, joined=True)
    judged = judge(gds, params)
    assert (judged.offset_nm, judged.rows, judged.rows_without_end_dummies) == (0, 3, 0)


def test_a_unit_array_with_private_drains_fails_on_its_count(tmp_path):
    gds, params = unit_case(tmp_path, joined=False)
    with pytest.raises(CheckError, match="resolves into 3 devices, its ratio lists 2: D1 .2 gates., D2a .2 gates., "
                                         "D2b .2 gates."):
        judge(gds, params)


def test_a_cell_drawn_one_level_down_is_judged_flat(tmp_path):
    params = load_cell(ROOT / "cells" / "mirror_n1x4_l05.toml")
    canvas, _ = DRAWERS[params.primitive](params)
    canvas.cell.name = "drawn"
    top = canvas.layout.create_cell(params.name)
    top.insert(db.CellInstArray(canvas.cell.cell_index(), db.Trans(db.Trans.M0, 0, 0)))
    gds = tmp_path / f"{params.name}.gds"
    canvas.write(gds)
    judged = judge(gds, params)
    assert (judged.offset_nm, judged.rows, judged.rows_without_end_dummies, judged.ring_gaps) == (0, 1, 0, 0)


@pytest.mark.parametrize("path", DEVICE_FILES, ids=lambda path: path.stem)
def test_every_drawn_cell_holds_both_rows(path, tmp_path):
    params = load_cell(path)
    canvas, plan = DRAWERS[params.primitive](params)
    gds = tmp_path / f"{params.name}.gds"
    canvas.write(gds)
    judged = judge(gds, params)
    assert (judged.offset_nm, judged.rows_without_end_dummies, judged.rows) == (0, 0, len(plan.rows))
    assert (judged.ring_gaps, judged.rings_untied) == (0, 0)


# against Magic's extraction

MAGIC = (ROOT / "tests" / "fixtures" / "magic_mirror_n1x4_l05.spice").read_text()


def netlist(tmp_path, body, cell="mirror_n1x4_l05"):
    path = tmp_path / "cells.spice"
    path.write_text(f"* cells\n.subckt {cell} D1 D2 G S B\n{body}.ends\n")
    return path


def drawn_cell(name, tmp_path):
    params = load_cell(ROOT / "cells" / f"{name}.toml")
    canvas, _ = DRAWERS[params.primitive](params)
    gds = tmp_path / f"{name}.gds"
    canvas.write(gds)
    return extract(gds)


def test_klayout_and_magic_see_the_same_transistors(tmp_path):
    extraction = drawn_cell("mirror_n1x4_l05", tmp_path)
    path = netlist(tmp_path, MAGIC)
    assert gate_tally(path, "mirror_n1x4_l05") == {("nfet", "G"): 10, ("nfet", "S"): 2}
    agrees(extraction, path)


def test_a_transistor_fewer_in_magic_is_refused(tmp_path):
    extraction = drawn_cell("mirror_n1x4_l05", tmp_path)
    lines = [line for line in MAGIC.splitlines(keepends=True) if line.startswith("X")]
    with pytest.raises(CheckError, match="transistors by gate net"):
        agrees(extraction, netlist(tmp_path, "".join(lines[1:])))


MAGIC_MIM = (ROOT / "tests" / "fixtures" / "magic_mim_cc.spice").read_text()


def test_klayout_and_magic_see_the_same_mim_units(tmp_path):
    extraction = drawn_cell("mim_cc", tmp_path)
    path = tmp_path / "mim_cc.spice"
    path.write_text(MAGIC_MIM)
    assert gate_tally(path, "mim_cc") == {("mim", "T1"): 1, ("mim", "BOT"): 8}
    agrees(extraction, path)


def test_a_mim_unit_fewer_in_magic_is_refused(tmp_path):
    extraction = drawn_cell("mim_cc", tmp_path)
    path = tmp_path / "mim_cc.spice"
    path.write_text(MAGIC_MIM.replace("X0 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9\n", ""))
    with pytest.raises(CheckError, match="transistors by gate net"):
        agrees(extraction, path)


def test_continued_cards_are_joined(tmp_path):
    body = "X0 S G D1 B sky130_fd_pr__nfet_g5v0d10v5\n+ w=2 l=0.5\nX1 S S S B\n+ sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n"
    assert gate_tally(netlist(tmp_path, body), "mirror_n1x4_l05") == {("nfet", "G"): 1, ("nfet", "S"): 1}


@pytest.mark.parametrize("body, message", [
    ("X0 S G D1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n", "cannot read card"),
    ("X0 S G D1 B sky130_fd_pr__nfet_01v8 w=2 l=0.5\n", "not a 5 V transistor"),
])
def test_garbled_netlist_cards_are_refused(body, message, tmp_path):
    with pytest.raises(CheckError, match=message):
        gate_tally(netlist(tmp_path, body), "mirror_n1x4_l05")


def test_netlist_without_the_cell_is_refused(tmp_path):
    with pytest.raises(CheckError, match="no subcircuit mirror_n1x4_l05"):
        gate_tally(netlist(tmp_path, MAGIC, cell="other"), "mirror_n1x4_l05")


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(CheckError, match="no such netlist"):
        gate_tally(tmp_path / "absent.spice", "mirror_n1x4_l05")


# the bench's command

CELL = 'primitive = "mirror"\ndevice = "pfet_g5v0d10v5"\nw = 1.0\nl = 0.5\nfingers = 2\nratio = [1, 1]\npattern = "abba"\n'
PAIR_CELL = CELL.replace('"mirror"', '"diffpair"').replace("[1, 1]", "[2, 2]") + "tail = 2\n"


def config(tmp_path, cells, text=CELL):
    """A configuration over synthetic cells: name -> (layout case, changes)."""
    folder = tmp_path / "params"
    folder.mkdir(exist_ok=True)
    for name, (layout, changes) in cells.items():
        (folder / f"{name}.toml").write_text(text)
        case(layout, tmp_path / f"{name}.gds", cell=name, **changes)
    return listing(tmp_path, cells), folder


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


@pytest.mark.parametrize("order", [("five", "ten"), ("ten", "five")])
def test_the_worst_cell_sets_the_figure_in_both_orders(order, tmp_path, capsys):
    shifts = {"five": ("pair", {"shift0": [0, 0, 10, 0]}), "ten": ("pair_vertical", {"shift0": [0, 0, 20, 0]})}
    path, folder = config(tmp_path, {name: shifts[name] for name in order})
    assert main([str(path), "--folders", str(folder)]) == 0
    # the hand layouts are ringless and draw no tap strips, so each counts once as untied
    assert figures(capsys.readouterr().out) == {"centroid_offset_um": "0.01", "rows_without_end_dummies": "0",
                                                "ring_gaps": "0", "rings_untied": "2",
                                                "unshielded_quiet_digital_runs": "0"}


def test_one_grid_step_prints_at_the_limit(tmp_path, capsys):
    path, folder = config(tmp_path, {"five": ("pair", {"shift0": [0, 0, 10, 0]})})
    assert main([str(path), "--folders", str(folder)]) == 0
    assert float(figures(capsys.readouterr().out)["centroid_offset_um"]) * 1000 == CENTROID_MAX_NM


def test_a_diffpair_cell_prints_its_pair_offset(tmp_path, capsys):
    path, folder = config(tmp_path, {"pair": ("hand_diffpair", {})}, text=PAIR_CELL)
    assert main([str(path), "--folders", str(folder)]) == 0
    assert figures(capsys.readouterr().out) == {"centroid_offset_um": "0.333333333", "rows_without_end_dummies": "0",
                                                "ring_gaps": "0", "rings_untied": "1",
                                                "unshielded_quiet_digital_runs": "0"}


def test_rows_add_up_over_cells(tmp_path, capsys):
    path, folder = config(tmp_path, {"good": ("pair", {}), "bad": ("one_end_dummy", {}), "worse": ("joined_rows", {})})
    assert main([str(path), "--folders", str(folder)]) == 0
    assert figures(capsys.readouterr().out)["rows_without_end_dummies"] == "2"


UNIT_CELL = CELL.replace('"mirror"', '"unit_array"').replace("[1, 1]", "[1, 2]").replace('"abba"', '"BAB"')


@pytest.mark.parametrize("damage", ["no_gds", "garbled_gds", "no_params", "no_layout", "private_drains",
                                    "unit_private_drains"])
def test_a_cell_that_cannot_be_judged_prints_no_figure(damage, tmp_path, capsys):
    layout = damage if damage.endswith("private_drains") else "pair"
    path, folder = config(tmp_path, {"good": ("pair", {}), "broken": (layout, {})})
    if damage == "unit_private_drains":
        (folder / "broken.toml").write_text(UNIT_CELL)
    if damage == "no_gds":
        (tmp_path / "broken.gds").unlink()
    if damage == "garbled_gds":
        (tmp_path / "broken.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    if damage == "no_params":
        (folder / "broken.toml").unlink()
    if damage == "no_layout":
        path.write_text(path.read_text() + '\n[[cell]]\nname = "broken"\nlayout = ""\n')
    assert main([str(path), "--folders", str(folder)]) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert "broken" in captured.err
    if damage == "unit_private_drains":
        assert "resolves into 3 devices, its ratio lists 2" in captured.err


@pytest.mark.parametrize("text", [None, "", "[library\n", '[library]\ncells = []\n'])
def test_an_unreadable_configuration_fails(text, tmp_path, capsys):
    path = tmp_path / "config.toml"
    if text is not None:
        path.write_text(text)
    assert main([str(path)]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_a_layout_of_another_cell_fails(tmp_path, capsys):
    path, folder = config(tmp_path, {"good": ("pair", {})})
    case("pair", tmp_path / "good.gds")
    assert main([str(path), "--folders", str(folder)]) == 1
    assert "top cell pair" in capsys.readouterr().err


def test_a_netlist_of_another_cell_fails(tmp_path, capsys):
    path, folder = config(tmp_path, {"good": ("pair", {})})
    assert main([str(path), "--folders", str(folder), "--netlist", str(netlist(tmp_path, MAGIC))]) == 1
    assert figures(capsys.readouterr().out) == {}


# rings

RINGS = [Ring("ptap", "B"), Ring("ntap", "GR"), Ring("ptap", "VSUB")]


def test_rings_match_the_count_read_from_the_case(tmp_path):
    description = tomllib.loads((ROOT / "tests" / "cases" / "layouts" / "rings.toml").read_text())
    gaps, untied = ring_faults(drawn("rings", tmp_path), RINGS)
    assert (len(gaps), len(untied)) == (description["gaps"], description["untied"])
    assert (gaps, untied) == ([Ring("ntap", "GR")], [Ring("ptap", "VSUB")])


def test_ring_order_does_not_change_the_count(tmp_path):
    extraction = drawn("rings", tmp_path)
    assert ring_faults(extraction, RINGS[::-1]) == ([Ring("ntap", "GR")], [Ring("ptap", "VSUB")])


def test_a_closed_and_tied_ring_passes(tmp_path):
    assert ring_faults(drawn("rings", tmp_path), RINGS[:1]) == ([], [])


def test_a_ring_that_is_not_there_is_open_and_untied(tmp_path):
    extraction = drawn("rings", tmp_path)
    missing = Ring("ntap", "B")
    assert ring_faults(extraction, [missing]) == ([missing], [missing])


def test_a_ring_pin_without_its_label_is_refused(tmp_path):
    with pytest.raises(CheckError, match="no net labelled VDD"):
        ring_faults(drawn("rings", tmp_path), [Ring("ntap", "VDD")])


def cell_layout(name, tmp_path):
    params = load_cell(ROOT / "cells" / f"{name}.toml")
    canvas, _ = draw_mirror(params)
    return params, canvas


def damaged(params, canvas, tmp_path, cut=None, untie=None):
    """The cell's GDS with a slit cut out of the tap, or with the contacts of one tap kind taken away."""
    layout, cell = canvas.layout, canvas.cell
    tap_layer = layout.layer(*LAYERS["tap"])
    if cut:
        tap = db.Region(cell.shapes(tap_layer)) - db.Region(db.Box(*cut))
        cell.shapes(tap_layer).clear()
        cell.shapes(tap_layer).insert(tap)
    if untie:
        tap = db.Region(cell.shapes(tap_layer)) & db.Region(cell.shapes(layout.layer(*LAYERS[untie])))
        licon = layout.layer(*LAYERS["licon"])
        kept = db.Region(cell.shapes(licon)).not_interacting(tap)
        cell.shapes(licon).clear()
        cell.shapes(licon).insert(kept)
    gds = tmp_path / f"{params.name}.gds"
    layout.write(str(gds))
    return judge(gds, params)


def ring_box(canvas, implant):
    tap = canvas.region("tap") & canvas.region(implant)
    return tap.bbox()


# a slit of one grid step across the left side of a ring, or across the tap bar between two rows
@pytest.mark.parametrize("name, implant, expected", [
    ("mirror_n1x4_l05", "psdm", 1), ("mirror_p1x1_double", "nsdm", 1), ("mirror_p1x1_double", "psdm", 1),
    ("mirror_n1x4_double", "psdm", 1), ("mirror_n1x4_double", "nsdm", 1)])
def test_one_grid_step_gap_opens_the_ring(name, implant, expected, tmp_path):
    params, canvas = cell_layout(name, tmp_path)
    box = ring_box(canvas, implant)
    middle = (box.bottom + box.top) // 2 // 5 * 5
    judged = damaged(params, canvas, tmp_path, cut=(box.left - 5, middle, box.left + TAP + 5, middle + 5))
    assert (judged.ring_gaps, judged.rings_untied) == (expected, 0)


def test_a_cut_tap_bar_leaves_the_ring_closed(tmp_path):
    params, canvas = cell_layout("mirror_p1x20", tmp_path)
    box = ring_box(canvas, "nsdm")
    gates = sorted({(gate.bbox().bottom, gate.bbox().top) for gate in (canvas.region("poly") & canvas.region("diff")).each()})
    rows = [bottom for bottom, _ in gates]
    middle_x = (box.left + box.right) // 2 // 5 * 5
    judged = damaged(params, canvas, tmp_path, cut=(middle_x, gates[0][1], middle_x + 5, gates[1][0]))
    assert (judged.ring_gaps, judged.rings_untied) == (0, 0)
    [ring] = extract(tmp_path / "mirror_p1x20.gds").taps
    assert ring.polygon.holes() == len(rows) - 1


@pytest.mark.parametrize("name, implant, net", [
    ("mirror_n1x4_l05", "psdm", "B"), ("mirror_p1x20", "nsdm", "B"),
    ("mirror_p1x1_double", "nsdm", "B"), ("mirror_p1x1_double", "psdm", "GR"),
    ("mirror_n1x4_double", "psdm", "B"), ("mirror_n1x4_double", "nsdm", "GR")])
def test_a_ring_without_contacts_is_untied(name, implant, net, tmp_path):
    params, canvas = cell_layout(name, tmp_path)
    judged = damaged(params, canvas, tmp_path, untie=implant)
    assert (judged.ring_gaps, judged.rings_untied) == (0, 1)


def test_rings_follow_the_parameters():
    assert rings_of(load_cell(ROOT / "cells" / "mirror_n1x4_double.toml")) == [Ring("ptap", "B"), Ring("ntap", "GR")]
    assert rings_of(load_cell(ROOT / "cells" / "mirror_p1x1_double.toml")) == [Ring("ntap", "B"), Ring("ptap", "GR")]
    assert rings_of(load_cell(ROOT / "cells" / "mirror_p1x20.toml")) == [Ring("ntap", "B")]


def test_a_drawn_unit_array_whose_drain_tracks_are_cut_fails_on_its_count(tmp_path):
    params = load_cell(ROOT / "cells" / "unit_array_p1x1x2.toml")
    canvas, _ = DRAWERS[params.primitive](params)
    gds = tmp_path / f"{params.name}.gds"
    canvas.write(gds)
    assert judge(gds, params).offset_nm == 0

    # every drain strip is left on a net of its own
    wires = extract(gds).wires
    tracks = canvas.region("met2")
    for net in ("D1", "D2", "D3"):
        tracks -= wires[net]["met2"]
    canvas.cell.shapes(canvas.index["met2"]).clear()
    canvas.cell.shapes(canvas.index["met2"]).insert(tracks)
    canvas.write(gds)
    with pytest.raises(CheckError, match="resolves into 5 devices, its ratio lists 3"):
        judge(gds, params)


@pytest.mark.parametrize("order", [("open", "good"), ("good", "open")])
def test_ring_counts_add_up_over_cells_in_both_orders(order, tmp_path, capsys):
    folder = tmp_path / "params"
    folder.mkdir()
    for name in order:
        params, canvas = cell_layout("mirror_n1x4_l05", tmp_path)
        canvas.cell.name = name
        (folder / f"{name}.toml").write_text((ROOT / "cells" / "mirror_n1x4_l05.toml").read_text())
        if name == "open":
            box = ring_box(canvas, "psdm")
            tap = canvas.region("tap") - db.Region(db.Box(box.left - 5, box.bottom + 600, box.left + TAP + 5, box.bottom + 605))
            canvas.cell.shapes(canvas.index["tap"]).clear()
            canvas.cell.shapes(canvas.index["tap"]).insert(tap)
        canvas.write(tmp_path / f"{name}.gds")
    assert main([str(listing(tmp_path, order)), "--folders", str(folder)]) == 0
    found = figures(capsys.readouterr().out)
    assert (found["ring_gaps"], found["rings_untied"]) == ("1", "0")


# cells drawn without a ring, tied by tap strips

RINGLESS = {path.stem: path for path in DEVICE_FILES if load_cell(path).ring == "none"}


@pytest.fixture(scope="module")
def ringless(tmp_path_factory):
    """Each ringless cell's parameters and GDS, drawn on first use."""
    folder = tmp_path_factory.mktemp("ringless")
    drawn = {}

    def get(name):
        if name not in drawn:
            params = load_cell(RINGLESS[name])
            canvas, _ = DRAWERS[params.primitive](params)
            canvas.write(folder / f"{name}.gds")
            drawn[name] = params, folder / f"{name}.gds"
        return drawn[name]
    return get


def as_ringed(params):
    """What the cell would promise with the body ring of its device."""
    return replace(described(params), rings=[Ring(BODY_TAP[params.polarity], "B")], strips=None)


def body_strips(extraction, params):
    return sorted((tap for tap in extraction.taps if tap.kind == BODY_TAP[params.polarity]),
                  key=lambda tap: tap.polygon.bbox().bottom)


def test_a_ringless_cell_without_strips_is_untied(ringless, tmp_path):
    params = load_cell(RINGLESS["ringless_n7x8"])
    canvas, _ = DRAWERS[params.primitive](params)
    tap = canvas.cell.shapes(canvas.index["tap"])
    tap.clear()
    gds = tmp_path / f"{params.name}.gds"
    canvas.write(gds)
    assert judge(gds, params).rings_untied == 1


def test_the_sweep_and_the_cases_hold_ringless_cells_of_both_devices():
    assert {load_cell(path).polarity for path in RINGLESS.values()} == {"n", "p"}
    assert {load_cell(path).primitive for path in RINGLESS.values()} == {"mirror", "diffpair", "unit_array"}


@pytest.mark.parametrize("name", sorted(RINGLESS))
def test_a_ringless_cell_counts_no_ring_and_ties_every_strip(name, ringless):
    params, gds = ringless(name)
    assert rings_of(params) == []
    judged = judge(gds, params)
    assert (judged.ring_gaps, judged.rings_untied) == (0, 0)
    strips = body_strips(extract(gds), params)
    assert len(strips) == judged.rows + 1
    assert all(tap.nets == {"B"} and tap.polygon.holes() == 0 for tap in strips)


# a strip is tied to B but holds no gate, so a promised ring would be open and tied
@pytest.mark.parametrize("name", ["ringless_n7x8", "ringless_p6x6x3", "diffpair_n2x2_none"])
def test_strips_are_not_taken_for_a_ring(name, ringless):
    params, gds = ringless(name)
    judged = judge(gds, params, expected=as_ringed(params))
    assert (judged.ring_gaps, judged.rings_untied) == (1, 0)


def cut_strips(canvas, how):
    """Cut the strips' li from the labelled met1: every mcon over it, or only the li sides that join the bars."""
    li, mcon = canvas.cell.shapes(canvas.index["li"]), canvas.cell.shapes(canvas.index["mcon"])
    if how == "mcons":
        contacts = canvas.region("licon") & canvas.region("tap")
        kept = canvas.region("mcon").not_interacting(canvas.region("li").merged().interacting(contacts))
    else:
        height = canvas.bbox().height()
        sides = db.Region([shape.bbox() for shape in li.each() if shape.bbox().height() > height // 2])
        kept = canvas.region("mcon").not_interacting(sides)
        rest = canvas.region("li") - sides
        li.clear()
        li.insert(rest)
    mcon.clear()
    mcon.insert(kept)


# lvs sees every strip cut at once but not a bar cut alone, since the substrate still joins it,
# so each strip that does not reach B alone counts as untied
@pytest.mark.parametrize("how, tied, as_ringed_faults", [("mcons", 0, (1, 1)), ("sides", 2, (1, 0))])
def test_a_strip_cut_from_its_pin_is_untied(how, tied, as_ringed_faults, tmp_path):
    params = load_cell(RINGLESS["ringless_n7x8"])
    canvas, _ = DRAWERS[params.primitive](params)
    cut_strips(canvas, how)
    gds = tmp_path / f"{params.name}.gds"
    canvas.write(gds)

    judged = judge(gds, params)
    assert (judged.ring_gaps, judged.rings_untied) == (0, 6 - tied)
    strips = body_strips(extract(gds), params)
    assert len(strips) == 6
    assert sum(tap.nets == {"B"} for tap in strips) == tied
    assert all(tap.nets == {"B"} or all(net.startswith("$") for net in tap.nets) for tap in strips)
    judged = judge(gds, params, expected=as_ringed(params))
    assert (judged.ring_gaps, judged.rings_untied) == as_ringed_faults
