import klayout.db as db
import pytest

from blocks.stimulator import layout as source
from blocks.stimulator.connections import CONNECTIONS, SOURCE_PORTS, load_sizes
from gaumira.tech import LAYERS
from tests.conftest import ROOT, npc_short

SIZES = ROOT / "blocks" / "stimulator" / "sizes.toml"


@pytest.fixture(scope="module")
def built():
    return source.build(load_sizes(SIZES))


def texts(layout, top, suffix):
    found = {}
    for metal in ("met1", "met2", "met3", "met4"):
        for shape in top.shapes(layout.layer(*LAYERS[f"{metal}.{suffix}"])).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(metal)
    return found


def test_every_table_is_one_subcell_of_the_top(built):
    layout, top, _, _ = built
    placed = sorted(instance.cell.name for instance in top.each_inst())
    assert placed == sorted(f"stimulator_{name}" for name in CONNECTIONS)


def test_no_two_device_cells_overlap_and_the_plates_lie_on_their_hosts(built):
    _, _, stacks, over = built
    items = [item for column in stacks for item in column]
    boxes = {item.name: db.Box(item.x, item.y, item.x + item.width, item.y + item.height) for item in items}
    for first in items:
        for second in items:
            if first.name < second.name:
                assert not boxes[first.name].overlaps(boxes[second.name]), (first.name, second.name)
    for _, base, _, plate in over.values():
        plate_box = db.Box(plate.x, plate.y, plate.x + plate.width, plate.y + plate.height)
        assert boxes[base.name] & plate_box == plate_box


def test_every_block_net_is_labelled_and_only_the_ports_are_pins(built):
    layout, top, _, _ = built
    nets = {net for ports in CONNECTIONS.values() for net in ports.values()}
    labels = texts(layout, top, "label")
    assert set(labels) == nets
    pins = db.Region()
    for metal in ("met1", "met2", "met3", "met4"):
        pins += db.Region(top.shapes(layout.layer(*LAYERS[f"{metal}.pin"])))
    pinned = {name for name in labels if name in SOURCE_PORTS}
    assert pinned == set(SOURCE_PORTS)
    assert pins.merged().count() == len(SOURCE_PORTS)


def test_npc_encloses_every_poly_contact(built):
    layout, top, _, _ = built
    short, contacts = npc_short(layout, top)
    assert contacts > 0 and short == 0


def test_a_table_without_a_place_in_the_floorplan_fails(monkeypatch):
    sizes = load_sizes(SIZES)
    monkeypatch.setattr(source, "COLUMNS", tuple(tuple(name for name in column if name != "vcl_diode")
                                                    for column in source.COLUMNS))
    with pytest.raises(source.LayoutError, match="vcl_diode"):
        source.build(sizes)


def test_a_missing_sizes_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        source.main([str(tmp_path / "absent.toml"), "-o", str(tmp_path / "out.gds")])
    assert stop.value.code == 2
    assert not (tmp_path / "out.gds").exists()
