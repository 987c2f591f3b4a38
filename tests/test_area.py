import klayout.db as db
import pytest

from blocks.stimulator import area
from gaumira.tech import LAYERS


def block(tmp_path, parts):
    """A top cell placing one instance of each part: {name: [(layer, box in nm)]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    for index, (name, boxes) in enumerate(parts.items()):
        cell = layout.create_cell(name)
        for layer, box in boxes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(index * 50000, 0)))
    path = tmp_path / "blk.gds"
    layout.write(str(path))
    return path


# two gates of 2 x 0.5 um in a 10 x 4 um box, and a 5 x 5 um plate in an 8 x 8 um box
ROW = [("diff", (0, 0, 10000, 2000)), ("poly", (2000, -500, 2500, 4000)), ("poly", (6000, -500, 6500, 2500))]
PLATE = [("met3", (0, 0, 8000, 8000)), ("capm", (1500, 1500, 6500, 6500))]


def test_utilisation_matches_the_hand_calculation(tmp_path):
    total, parts = area.measure(block(tmp_path, {"row": ROW, "plate": PLATE}))
    found = {part.cell: part for part in parts}
    assert found["row"].box_um2 == pytest.approx(10 * 4.5)
    assert found["row"].active_um2 == pytest.approx(2 * 2 * 0.5)
    assert found["plate"].utilisation == pytest.approx(25 / 64)
    assert (found["row"].plates, found["plate"].plates) == (False, True)
    assert total == pytest.approx((50 + 8) * (8 + 0.5))


def test_the_command_prints_the_block_figures(tmp_path, capsys):
    assert area.main([str(block(tmp_path, {"row": ROW, "plate": PLATE}))]) == 0
    out = capsys.readouterr().out
    assert "gate_area_um2 = 2" in out and "mim_boxes_um2 = 64" in out


def test_an_instance_with_nothing_to_count_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no gate and no MIM plate"):
        area.measure(block(tmp_path, {"row": ROW, "wire": [("met1", (0, 0, 1000, 1000))]}))


@pytest.mark.parametrize("damage", ["missing", "garbled", "empty"])
def test_a_layout_that_cannot_be_read_fails(damage, tmp_path, capsys):
    path = tmp_path / "blk.gds"
    if damage == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02garbled")
    if damage == "empty":
        layout = db.Layout()
        layout.create_cell("blk")
        layout.write(str(path))
    assert area.main([str(path)]) == 1
    assert "area:" in capsys.readouterr().err
