import random

import klayout.db as kdb
import pytest

from gaumira import lef

LI1 = 67
MET1 = 68
MET2 = 69

SMALL_CELL = """\
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO CELL
  CLASS BLOCK ;
  FOREIGN CELL ;
  ORIGIN 0 0 ;
  SIZE 2.000 BY 3.000 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.500 0.500 ;
    END
  END A
  OBS
    LAYER li1 ;
      RECT 0.000 1.000 2.000 1.500 ;
      RECT 0.000 1.500 0.500 3.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 2.000 0.500 ;
  END
END CELL

END LIBRARY
"""


def write_gds(path, boxes=(), labels=(), name="CELL", dx=0, dy=0):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, datatype, x1, y1, x2, y2 in boxes:
        box = kdb.Box(x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        cell.shapes(layout.layer(layer, datatype)).insert(box)
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(layer, 5)).insert(kdb.Text(text, kdb.Trans(x + dx, y + dy)))
    layout.write(str(path))
    return path


def small_cell(path, dx=0, dy=0):
    boxes = [
        (MET1, 20, 0, 0, 2000, 500),
        (MET1, 16, 0, 0, 500, 500),
        (LI1, 20, 0, 1000, 2000, 1500),
        (LI1, 20, 0, 1000, 500, 3000),
    ]
    return write_gds(path, boxes, [(MET1, "A", 250, 250)], dx=dx, dy=dy)


def pin_block(text, name):
    start = text.index(f"  PIN {name}\n")
    return text[start:text.index(f"  END {name}\n", start)]


def test_one_pin_and_obstruction(tmp_path):
    gds = small_cell(tmp_path / "cell.gds")
    out = tmp_path / "lef" / "cell.lef"
    assert lef.main([str(gds), "-o", str(out)]) == 0
    assert out.read_text() == SMALL_CELL


def test_bbox_off_origin(tmp_path):
    gds = small_cell(tmp_path / "cell.gds", dx=-700, dy=1200)
    expected = SMALL_CELL.replace("FOREIGN CELL ;", "FOREIGN CELL 0.700 -1.200 ;")
    assert lef.abstract(str(gds)) == expected


@pytest.mark.parametrize("order", [["IN", "VDD"], ["VDD", "IN"]])
def test_two_labels(tmp_path, order):
    boxes = [
        (MET2, 20, 0, 0, 1000, 400),
        (MET2, 16, 0, 0, 400, 400),
        (MET2, 20, 0, 1000, 1000, 1400),
        (MET2, 16, 600, 1000, 1000, 1400),
    ]
    places = {"IN": (200, 200), "VDD": (800, 1200)}
    labels = [(MET2, name, *places[name]) for name in order]
    text = lef.abstract(str(write_gds(tmp_path / "two.gds", boxes, labels)))

    assert text.index("PIN IN") < text.index("PIN VDD")
    assert "USE SIGNAL ;" in pin_block(text, "IN")
    assert "RECT 0.000 0.000 0.400 0.400 ;" in pin_block(text, "IN")
    assert "USE POWER ;" in pin_block(text, "VDD")
    assert "RECT 0.600 1.000 1.000 1.400 ;" in pin_block(text, "VDD")


def test_flattened_obstruction(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    leaf = layout.create_cell("LEAF")
    leaf.shapes(layout.layer(MET1, 20)).insert(kdb.Box(0, 0, 300, 300))
    top.insert(kdb.CellInstArray(leaf.cell_index(), kdb.Trans(1000, 0)))
    top.insert(kdb.CellInstArray(leaf.cell_index(), kdb.Trans(1300, 0)))
    gds = tmp_path / "flat.gds"
    layout.write(str(gds))

    text = lef.abstract(str(gds), "TOP")
    assert "SIZE 0.600 BY 0.300 ;" in text
    assert "FOREIGN TOP -1.000 0.000 ;" in text
    assert "LAYER met1 ;\n      RECT 0.000 0.000 0.600 0.300 ;\n  END" in text


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_two_labels_on_one_shape(tmp_path, order):
    boxes = [(MET1, 20, 0, 0, 1000, 500), (MET1, 16, 0, 0, 1000, 500)]
    labels = [(MET1, order[0], 100, 250), (MET1, order[1], 900, 250)]
    gds = write_gds(tmp_path / "short.gds", boxes, labels)
    with pytest.raises(lef.LefError, match="carries labels A, B"):
        lef.abstract(str(gds))


@pytest.mark.parametrize(
    "boxes, labels, message",
    [
        ([(MET1, 20, 0, 0, 500, 500)], [(MET1, "A", 250, 250)], "no pin shape"),
        ([(MET1, 20, 0, 0, 500, 500), (MET1, 16, 0, 0, 500, 500)], [], "has no label"),
        ([(MET1, 16, 0, 0, 500, 500)], [(MET1, "A", 250, 250)], "not covered by drawn metal"),
    ],
)
def test_bad_ports(tmp_path, boxes, labels, message):
    gds = write_gds(tmp_path / "bad.gds", boxes, labels)
    with pytest.raises(lef.LefError, match=message):
        lef.abstract(str(gds))


def test_non_manhattan(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("CELL")
    triangle = kdb.Polygon([kdb.Point(0, 0), kdb.Point(1000, 0), kdb.Point(0, 1000)])
    cell.shapes(layout.layer(MET1, 20)).insert(triangle)
    gds = tmp_path / "slant.gds"
    layout.write(str(gds))
    with pytest.raises(lef.LefError, match="non-manhattan"):
        lef.abstract(str(gds))


def test_missing_file(tmp_path, capsys):
    out = tmp_path / "missing.lef"
    assert lef.main([str(tmp_path / "missing.gds"), "-o", str(out)]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_file(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(130).randbytes(2048))
    out = tmp_path / "garbled.lef"
    assert lef.main([str(gds), "-o", str(out)]) == 1
    assert "cannot read layout" in capsys.readouterr().err
    assert not out.exists()


# named ports: other labels name inner nets

INNER = [(MET1, 20, 0, 0, 500, 500), (MET1, 16, 0, 0, 500, 500), (MET1, 20, 1000, 0, 1500, 500)]


def test_named_ports_leave_inner_labels_out(tmp_path):
    gds = write_gds(tmp_path / "inner.gds", INNER, [(MET1, "A", 250, 250), (MET1, "N", 1250, 250)])
    text = lef.abstract(str(gds), wanted=["A"])
    assert "PIN A" in text and "PIN N" not in text


def test_an_inner_label_on_a_pin_shape_is_refused(tmp_path):
    boxes = INNER + [(MET1, 16, 1000, 0, 1500, 500)]
    gds = write_gds(tmp_path / "inner.gds", boxes, [(MET1, "A", 250, 250), (MET1, "N", 1250, 250)])
    with pytest.raises(lef.LefError, match="inner net label N"):
        lef.abstract(str(gds), wanted=["A"])


def test_a_named_port_without_a_pin_is_refused(tmp_path, capsys):
    gds = write_gds(tmp_path / "inner.gds", INNER, [(MET1, "A", 250, 250)])
    assert lef.main([str(gds), "-o", str(tmp_path / "inner.lef"), "--ports", "A", "B"]) == 1
    assert "ports B have no pin" in capsys.readouterr().err
