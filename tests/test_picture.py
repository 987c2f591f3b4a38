import os
import subprocess
import sys

import klayout.db as kdb
import klayout.lay as lay
import pytest

from gaumira import picture
from gaumira.build import DRAWERS
from gaumira.params import check
from gaumira.tech import LAYERS
from tests.conftest import ROOT

MIRROR = {"primitive": "mirror", "device": "pfet_g5v0d10v5", "w": 0.42, "l": 0.5, "fingers": 4,
          "ratio": [1, 4], "pattern": "abba", "dummies": 2, "ring": "ntap"}


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    params = check("pic_mirror", MIRROR)
    canvas, _ = DRAWERS[params.primitive](params)
    layout = canvas.layout
    top = layout.create_cell("pic_block")
    width = canvas.cell.bbox().width()
    for column in range(2):
        top.insert(kdb.CellInstArray(canvas.cell.cell_index(), kdb.Trans(column * (width + 2000), 0)))
    top.shapes(layout.layer(*LAYERS["met1.label"])).insert(kdb.Text("OUT", kdb.Trans(1000, 1000)))
    path = tmp_path_factory.mktemp("picture") / "pic_block.gds"
    layout.write(str(path))
    return path


def test_picture_has_the_asked_width(block, tmp_path):
    png = tmp_path / "doc" / "pic_block.png"
    assert picture.main([str(block), "-o", str(png), "--width", "640"]) == 0
    image = lay.PixelBuffer.read_png(str(png))
    assert image.width() == 640
    assert 0 < image.height() < 640
    assert png.stat().st_size < 300_000


def test_a_second_run_gives_the_same_bytes(block, tmp_path):
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    assert picture.main([str(block), "-o", str(first), "--labels"]) == 0
    assert picture.main([str(block), "-o", str(second), "--labels"]) == 0
    assert first.read_bytes() == second.read_bytes()


def test_labels_change_the_picture(block, tmp_path):
    plain, labelled = tmp_path / "plain.png", tmp_path / "labelled.png"
    assert picture.main([str(block), "-o", str(plain)]) == 0
    assert picture.main([str(block), "-o", str(labelled), "--labels"]) == 0
    assert plain.read_bytes() != labelled.read_bytes()


def test_runs_without_display_and_with_an_empty_home(block, tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment.update(HOME=str(home), PYTHONPATH=str(ROOT))
    png = tmp_path / "pic_block.png"
    result = subprocess.run([sys.executable, "-m", "gaumira.picture", str(block), "-o", str(png)],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    assert result.returncode == 0, result.stderr
    assert lay.PixelBuffer.read_png(str(png)).width() == 1200


def write_cells(path, boxes):
    layout = kdb.Layout()
    for name, box in boxes.items():
        cell = layout.create_cell(name)
        if box:
            cell.shapes(layout.layer(*LAYERS["met1"])).insert(kdb.Box(*box))
    layout.write(str(path))


@pytest.mark.parametrize("case, message", [
    ("missing", "no such layout"),
    ("garbled", "unreadable layout"),
    ("truncated", "unreadable layout"),
    ("two_tops", "2 top cells, expected one"),
    ("empty", "is empty"),
    ("too_tall", "pixels high"),
])
def test_a_bad_layout_fails(case, message, block, tmp_path, capsys):
    gds = tmp_path / f"{case}.gds"
    if case == "garbled":
        gds.write_bytes(b"\x00\x06\x00\x02garbage" * 50)
    elif case == "truncated":
        gds.write_bytes(block.read_bytes()[:1000])
    elif case == "two_tops":
        write_cells(gds, {"first": (0, 0, 1000, 1000), "second": (0, 0, 1000, 1000)})
    elif case == "empty":
        write_cells(gds, {"nothing": None})
    elif case == "too_tall":
        write_cells(gds, {"needle": (0, 0, 1000, 1000000)})
    png = tmp_path / f"{case}.png"
    assert picture.main([str(gds), "-o", str(png)]) == 1
    assert message in capsys.readouterr().err
    assert not png.exists()
