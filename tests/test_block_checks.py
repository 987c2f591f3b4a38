import tomllib
from collections import Counter

import klayout.db as db
import pytest

from gaumira.build import DRAWERS
from gaumira.checks import CheckError
from gaumira.checks.block import load_block
from gaumira.checks.extract import extract_cell, read_layout
from gaumira.checks.layout import judge, judge_block, main
from gaumira.checks.netlist import agrees
from gaumira.params import check
from gaumira.tech import LAYERS
from tests.conftest import ROOT

LIMITS = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
CENTROID_MAX_NM = next(row["max"] for row in LIMITS["spec"] if row["name"] == "centroid") * 1000

SINK = dict(primitive="mirror", device="nfet_g5v0d10v5", w=1.0, l=0.5, fingers=2, ratio=[1, 1], pattern="abba",
            ring="ptap")
PAIR = dict(primitive="diffpair", device="pfet_g5v0d10v5", w=1.0, l=0.5, fingers=2, ratio=[1, 1], pattern="abba",
            ring="ntap")
TABLES = {"sink": SINK, "pair": PAIR}

# subcell pin to block net, as the top cell labels them
PINS = {"sink": {"G": "IDAC", "S": "VSS", "D1": "A", "D2": "B", "B": "VSS"},
        "pair": {"G1": "D1", "G2": "OUT", "S": "SP", "D1": "XU", "D2": "XD", "B": "VDD"}}
NETS = {"IBIAS": "quiet", "A": "quiet", "EN": "digital", "VSS": "supply"}

# the pair is turned a quarter, so that its gates must be matched through its placement
PLACES = {"sink": db.Trans(0, 0), "pair": db.Trans(db.Trans.R90, 25000, 0)}

# top-level met2 wires above the subcells, 20 um long and 0.5 um wide
QUIET_Y = 15000
FAR = [("IBIAS", QUIET_Y), ("EN", QUIET_Y + 10000)]

# gates by kind and block net: four fingers of G and two dummies in the sink, two fingers on each pair gate
# and two dummies on the pair's source
TALLY = {("nfet", "IDAC"): 4, ("nfet", "VSS"): 2, ("pfet", "D1"): 2, ("pfet", "OUT"): 2, ("pfet", "SP"): 2}


def drawn(table, shift=0):
    """A primitive drawn by gaumira, with the first gate of its device D1 moved along the row by shift nm."""
    params = check("drawn", table)
    canvas, _ = DRAWERS[params.primitive](params)
    if shift:
        extraction = extract_cell(canvas.layout, canvas.cell, "drawn")
        gate = min((gate for gate in extraction.gates if "D1" in gate.ends and gate.gate != "S"),
                   key=lambda gate: gate.box[0])
        poly = canvas.cell.shapes(canvas.index["poly"])
        [shape] = [shape for shape in poly.each() if db.Box(*gate.box).inside(shape.bbox())]
        shape.transform(db.Trans(shift, 0))
    return canvas


def wire(layout, top, net, y, layer="met2"):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(0, y, 20000, y + 500))
    if net:
        top.shapes(layout.layer(*LAYERS[f"{layer}.label"])).insert(db.Text(net, db.Trans(100, y + 250)))


def place(layout, top, name, canvas, trans, pins):
    cell = layout.create_cell(name)
    cell.copy_tree(canvas.cell)
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    for metal in ("li", "met1", "met2", "met3", "met4"):
        layer = layout.layer(*LAYERS[f"{metal}.label"])
        for shape in list(cell.shapes(layer).each(db.Shapes.STexts)):
            if shape.text.string in pins:
                text = shape.text.transformed(trans)
                text.string = pins[shape.text.string]
                top.shapes(layer).insert(text)
    return cell


def build(tmp_path, shifts=None, wires=FAR, pins=PINS, edit=None, name="blk"):
    """The block's GDS: each table drawn and placed once as blk_NAME, its pins labelled with block nets on top."""
    shifts = shifts or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for table, trans in PLACES.items():
        place(layout, top, f"blk_{table}", drawn(TABLES[table], shifts.get(table, 0)), trans, pins[table])
    for net, y in wires:
        wire(layout, top, net, y)
    if edit:
        edit(layout, top)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def files(tmp_path, tables=TABLES, nets=NETS, name="blk", text=None):
    """The sizes file and the block file; returns the folder of the block file."""
    folder = tmp_path / "params"
    folder.mkdir(exist_ok=True)
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("".join(f"[cell.{table}]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"')
                                                          for key, value in fields.items()) + "\n"
                             for table, fields in tables.items()))
    tags = "".join(f'{net} = "{tag}"\n' for net, tag in nets.items())
    (folder / f"{name}.toml").write_text(text if text is not None else
                                         f'primitive = "block"\nsizes = "{sizes}"\nprefix = "blk_"\n\n[nets]\n{tags}')
    return folder


def judged(tmp_path, netlist=None, **changes):
    tables = changes.pop("tables", TABLES)
    nets = changes.pop("nets", NETS)
    folder = files(tmp_path, tables, nets)
    return judge_block(build(tmp_path, **changes), load_block(folder / "blk.toml"), netlist)


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


# the block and its subcells

def test_a_clean_block_passes(tmp_path):
    found = judged(tmp_path)
    assert (found.offset_nm, found.rows, found.rows_without_end_dummies) == (0, 2, 0)
    assert (found.ring_gaps, found.rings_untied, found.unshielded_quiet_digital_runs, found.strays) == (0, 0, 0, 0)
    assert [name for name, _ in found.parts] == ["blk_sink", "blk_pair"]


@pytest.mark.parametrize("table", ["sink", "pair"])
def test_each_subcell_is_judged_as_a_cell_of_its_own(table, tmp_path):
    block = judged(tmp_path, shifts={table: 40})
    layout, _ = read_layout(tmp_path / "blk.gds")
    alone = tmp_path / f"blk_{table}.gds"
    layout.cell(f"blk_{table}").write(str(alone))
    assert dict(block.parts)[f"blk_{table}"] == judge(alone, check(f"blk_{table}", TABLES[table]))
    assert block.offset_nm == 20


# moving one of a device's two gates by 2d moves its centroid by d
@pytest.mark.parametrize("table", ["sink", "pair"])
@pytest.mark.parametrize("shift, offset, holds", [(10, 5, True), (20, 10, False)])
def test_an_instance_off_its_centroid_sets_the_figure(table, shift, offset, holds, tmp_path):
    found = judged(tmp_path, shifts={table: shift})
    assert found.offset_nm == offset
    assert (found.offset_nm <= CENTROID_MAX_NM) == holds
    assert dict(found.parts)[f"blk_{table}"].offset_nm == offset


@pytest.mark.parametrize("shifts", [{"sink": 20, "pair": 40}, {"sink": 40, "pair": 20}],
                         ids=["pair_worse", "sink_worse"])
def test_the_worst_instance_sets_the_figure_in_both_orders(shifts, tmp_path):
    found = judged(tmp_path, shifts=shifts)
    assert found.offset_nm == 20
    assert sorted(part.offset_nm for _, part in found.parts) == [10, 20]


def test_counts_add_up_over_the_subcells(tmp_path):
    def untie(layout, top):
        # the licons off the sink's ring and a transistor in the top cell
        sink = layout.cell("blk_sink")
        tap = db.Region(sink.shapes(layout.layer(*LAYERS["tap"]))) & db.Region(sink.shapes(layout.layer(*LAYERS["psdm"])))
        licon = sink.shapes(layout.layer(*LAYERS["licon"]))
        kept = db.Region(licon).not_interacting(tap)
        licon.clear()
        licon.insert(kept)
        transistor(layout, top)

    found = judged(tmp_path, edit=untie)
    assert (found.rows, found.rows_without_end_dummies, found.rings_untied, found.strays) == (3, 1, 1, 1)


# transistors outside the primitives

def transistor(layout, cell, x=0, y=-8000):
    for layer, box in (("diff", (x, y, x + 2000, y + 1000)), ("poly", (x + 750, y - 300, x + 1250, y + 1300)),
                       ("nsdm", (x - 200, y - 200, x + 2200, y + 1200))):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))


def helper(layout, top, name, with_transistor):
    cell = layout.create_cell(name)
    if with_transistor:
        transistor(layout, cell)
    for layer, box in (("met1", (0, 0, 400, 400)), ("via", (100, 100, 250, 250)), ("met2", (0, 0, 400, 400))):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(-5000, -3000)))


@pytest.mark.parametrize("edit, strays", [
    (lambda layout, top: transistor(layout, top), 1),
    (lambda layout, top: helper(layout, top, "helper", True), 1),
    (lambda layout, top: helper(layout, top, "via_stack", False), 0),
], ids=["in_the_top_cell", "in_a_subcell_without_a_table", "wiring_subcell"])
def test_a_transistor_outside_the_primitives_is_a_row_without_end_dummies(edit, strays, tmp_path):
    found = judged(tmp_path, edit=edit)
    assert (found.strays, found.rows_without_end_dummies, found.rows) == (strays, strays, 2 + strays)


# a broken block

def second_sink(layout, top):
    top.insert(db.CellInstArray(layout.cell("blk_sink").cell_index(), db.Trans(0, -12000)))


def unknown_subcell(layout, top):
    cell = layout.create_cell("blk_spare")
    cell.copy_tree(layout.cell("blk_sink"))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, -12000)))


@pytest.mark.parametrize("changes, message", [
    ({"tables": TABLES | {"spare": SINK}}, "no instance of blk_spare"),
    ({"edit": second_sink}, "blk_sink is placed 2 times"),
    ({"edit": unknown_subcell}, r"subcell blk_spare has no table \[cell.spare\]"),
    ({"tables": {"sink": SINK, "pair": PAIR | {"ring": "double"}}}, "blk: blk_pair: no net labelled GR"),
    ({"tables": {"sink": SINK, "pair": PAIR | {"ratio": [1, 2]}}}, "devices must have equal units"),
    ({"name": "other"}, "has top cell other"),
])
def test_a_broken_block_is_refused(changes, message, tmp_path):
    with pytest.raises(CheckError, match=message):
        judged(tmp_path, **changes)


@pytest.mark.parametrize("text, message", [
    ('primitive = "block"\nsizes = "absent.toml"\nprefix = "blk_"\n[nets]\nVSS = "supply"\n', "no such sizes file"),
    ('primitive = "block"\nprefix = "blk_"\n[nets]\nVSS = "supply"\n', "sizes must be a string"),
    ('primitive = "block"\nsizes = "SIZES"\nprefix = "blk_"\n', r"no \[nets\] table"),
    ('primitive = "block"\nsizes = "SIZES"\nprefix = "blk_"\nnoise = 1\n[nets]\n', "unknown key noise"),
    ('primitive = "block"\nsizes = "SIZES"\nprefix = "blk_"\n[nets]\nVSS = "ground"\n', "unknown tag 'ground'"),
    ('primitive = "block"\nsizes = "SIZES"\nprefix = 3\n[nets]\n', "prefix must be a string"),
])
def test_a_garbled_block_file_is_refused(text, message, tmp_path):
    folder = files(tmp_path, text=text.replace("SIZES", str(tmp_path / "sizes.toml")))
    with pytest.raises(CheckError, match=message):
        load_block(folder / "blk.toml")


@pytest.mark.parametrize("text, message", [("[cell.sink\n", "not valid TOML"), ('[bridge]\nw = 1.0\n', r"no \[cell\] tables"),
                                           ('[cell]\nsink = 1\n', "cell.sink is not a table")])
def test_a_garbled_sizes_file_is_refused(text, message, tmp_path):
    folder = files(tmp_path)
    (tmp_path / "sizes.toml").write_text(text)
    with pytest.raises(CheckError, match=message):
        load_block(folder / "blk.toml")


# shields on the whole block

@pytest.mark.parametrize("wires, runs", [
    ([("IBIAS", QUIET_Y), ("EN", QUIET_Y + 3400)], 1),
    ([("IBIAS", QUIET_Y), ("EN", QUIET_Y + 3600)], 0),
    ([("IBIAS", QUIET_Y), ("VSS", QUIET_Y + 1700), ("EN", QUIET_Y + 3400)], 0),
    ([("IBIAS", QUIET_Y), ("X", QUIET_Y + 1700), ("EN", QUIET_Y + 3400)], 1),
], ids=["2.9um", "3.1um", "grounded_between", "other_net_between"])
def test_top_level_quiet_and_digital_wires(wires, runs, tmp_path):
    assert judged(tmp_path, wires=wires).unshielded_quiet_digital_runs == runs


def test_subcell_labels_do_not_name_the_block_nets(tmp_path):
    gds = build(tmp_path)
    layout, top = read_layout(gds)
    flat = extract_cell(layout, top, gds, own_labels=True)
    named = {net for net in flat.nets if not net.startswith("$")}
    assert named == {net for pins in PINS.values() for net in pins.values()} | {net for net, _ in FAR}
    drains = {gate.ends for gate in flat.gates if gate.gate == "IDAC"}
    assert drains == {("A", "VSS"), ("B", "VSS")}


@pytest.mark.parametrize("pin", ["G", "S", "D2", "G1"])
def test_a_tag_on_a_subcell_pin_is_refused(pin, tmp_path):
    with pytest.raises(CheckError, match=f"net {pin} is tagged quiet but the layout has no such net"):
        judged(tmp_path, nets=NETS | {pin: "quiet"})


# against Magic's flat extraction

def magic(tmp_path, tally, cell="blk"):
    """A netlist written as signoff's extraction writes one, with the transistors of the tally."""
    lines = [f"* {cell}, extracted by Magic", f".subckt {cell} A B D1 OUT IDAC VSS VDD EN IBIAS"]
    for (kind, gate), count in tally.items():
        for _ in range(count):
            body = "VSS" if kind == "nfet" else "VDD"
            lines.append(f"X{len(lines)} A {gate} {body} {body} sky130_fd_pr__{kind}_g5v0d10v5 w=1 l=0.5")
    lines += ["Cw0 A untied_substrate 1e-15", f".ends {cell}", ""]
    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(lines))
    return path


def test_the_block_agrees_with_magic(tmp_path):
    judged(tmp_path, netlist=magic(tmp_path, TALLY))


def moved(tally, source, target):
    changed = Counter(tally)
    changed[source] -= 1
    changed[target] += 1
    return dict(changed)


@pytest.mark.parametrize("tally", [
    moved(TALLY, ("nfet", "IDAC"), ("nfet", "VSS")),
    moved(TALLY, ("pfet", "SP"), ("pfet", "net_12_5_3_4")),
    {key: count for key, count in TALLY.items() if key != ("pfet", "OUT")},
], ids=["gate_on_another_net", "one_dummy_unnamed", "pair_gate_missing"])
def test_a_block_that_magic_sees_otherwise_is_refused(tally, tmp_path):
    with pytest.raises(CheckError, match="transistors by gate net"):
        judged(tmp_path, netlist=magic(tmp_path, tally))


UNLABELLED_SOURCE = PINS | {"pair": {pin: net for pin, net in PINS["pair"].items() if pin != "S"}}


# the pair's source carries no top-level label, so its dummies are counted with every unlabelled net
@pytest.mark.parametrize("name, fails", [("net_12_5_3_4", False), ("SP", False), ("VSS", True)])
def test_unlabelled_gate_nets_are_counted_together(name, fails, tmp_path):
    tally = moved(moved(TALLY, ("pfet", "SP"), ("pfet", name)), ("pfet", "SP"), ("pfet", name))
    netlist = magic(tmp_path, tally)
    if fails:
        with pytest.raises(CheckError, match="transistors by gate net"):
            judged(tmp_path, netlist=netlist, pins=UNLABELLED_SOURCE)
    else:
        judged(tmp_path, netlist=netlist, pins=UNLABELLED_SOURCE)


def test_pieces_of_an_rc_extraction_count_as_their_net(tmp_path):
    tally = moved(TALLY, ("nfet", "IDAC"), ("nfet", "IDAC__a_10_20n3"))
    judged(tmp_path, netlist=magic(tmp_path, tally))


# magic writes inner nets that the schematic names in lower case
@pytest.mark.parametrize("name", ["idac", "idac__a_10_20n3"])
def test_net_names_compare_without_case(name, tmp_path):
    judged(tmp_path, netlist=magic(tmp_path, moved(TALLY, ("nfet", "IDAC"), ("nfet", name))))


# the bench's command

def configuration(tmp_path, gds):
    path = tmp_path / "config.toml"
    path.write_text(f'[library]\ncells = ["blk", "stimulator"]\n\n[[cell]]\nname = "blk"\nlayout = "{gds}"\n\n'
                    '[[cell]]\nname = "stimulator"\nlayout = ""\n')
    return path


@pytest.mark.parametrize("shifts, offset", [({}, "0"), ({"sink": 20}, "0.01")])
def test_the_bench_judges_the_named_block(shifts, offset, tmp_path, capsys):
    folder = files(tmp_path)
    path = configuration(tmp_path, build(tmp_path, shifts=shifts))
    assert main([str(path), "--folders", str(folder), "--cells", "blk"]) == 0
    output = capsys.readouterr().out
    assert figures(output) == {"centroid_offset_um": offset, "rows_without_end_dummies": "0", "ring_gaps": "0",
                               "rings_untied": "0", "unshielded_quiet_digital_runs": "0"}
    assert "blk: blk_sink: centroids" in output and "blk: 0 transistors outside its primitives" in output


def test_the_bench_compares_the_block_with_magic(tmp_path, capsys):
    folder = files(tmp_path)
    path = configuration(tmp_path, build(tmp_path))
    command = [str(path), "--folders", str(folder), "--cells", "blk", "--netlist"]
    assert main(command + [str(magic(tmp_path, TALLY))]) == 0
    assert main(command + [str(magic(tmp_path, moved(TALLY, ("nfet", "IDAC"), ("nfet", "B"))))]) == 1
    assert "transistors by gate net" in capsys.readouterr().err


@pytest.mark.parametrize("cells, message", [([], "stimulator: no layout"), (["--cells", "nothing"], "nothing: not in")])
def test_the_bench_refuses_a_cell_without_layout_or_outside_the_configuration(cells, message, tmp_path, capsys):
    folder = files(tmp_path)
    path = configuration(tmp_path, build(tmp_path))
    assert main([str(path), "--folders", str(folder)] + cells) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert message in captured.err


@pytest.mark.parametrize("damage", ["garbled_block", "no_sizes", "missing_instance"])
def test_the_bench_prints_no_figure_for_a_broken_block(damage, tmp_path, capsys):
    folder = files(tmp_path, tables=TABLES | {"spare": SINK} if damage == "missing_instance" else TABLES)
    path = configuration(tmp_path, build(tmp_path))
    if damage == "garbled_block":
        (folder / "blk.toml").write_text('primitive = "block"\nsizes = [\n')
    if damage == "no_sizes":
        (tmp_path / "sizes.toml").unlink()
    assert main([str(path), "--folders", str(folder), "--cells", "blk"]) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert "blk" in captured.err


def test_the_stimulator_block_file_reads(monkeypatch):
    monkeypatch.chdir(ROOT)
    block = load_block(ROOT / "blocks" / "stimulator" / "stimulator_source.toml")
    assert block.prefix == "stimulator_" and block.nets["VSS"] == "supply"
    sizes = tomllib.loads((ROOT / "blocks" / "stimulator" / "sizes.toml").read_text())
    assert list(block.tables) == list(sizes["cell"])
