import argparse
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

from gaumira.checks import CheckError
from gaumira.checks.extract import read_layout as checked_layout
from gaumira.tech import LAYERS

# colour and KLayout dither pattern, from the bottom of the stack up
STYLES = {
    "nwell": (0x8a8a8a, 3),
    "diff": (0x00a040, 9),
    "tap": (0x006030, 13),
    "poly": (0xe00000, 5),
    "li": (0x9050d0, 35),
    "met1": (0x2040ff, 40),
    "met2": (0xd000d0, 24),
    "met3": (0x00a0a0, 8),
    "capm": (0x8b4513, 45),
    "met4": (0xd09000, 5),
}
SOLID = 0
HOLLOW = 1
WHITE = 0xffffff
BLACK = 0x000000

MARGIN = 12
MAX_HEIGHT = 10000
FONT_SIZE = 1

# glyph cell of KLayout's bitmap font at FONT_SIZE, in pixels, measured on 0.30
GLYPH_WIDTH = 9
GLYPH_HEIGHT = 14
PLATE_PADDING = 3


class PictureError(Exception):
    pass


def read_layout(gds_path):
    try:
        layout, top = checked_layout(gds_path)
    except CheckError as error:
        raise PictureError(str(error)) from None
    if top.bbox().area() == 0:
        raise PictureError(f"{gds_path}: top cell {top.name} is empty")
    return layout, top


def take_texts(layout, top):
    # the view draws texts on every visible layer, so all are taken out and the labels redrawn
    labels = []
    for name, pair in LAYERS.items():
        index = layout.find_layer(*pair)
        if name.endswith(".label") and index is not None:
            for shape in top.shapes(index).each(kdb.Shapes.STexts):
                labels.append((name, shape.text.string, shape.text.trans.disp))
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            for text in list(shapes.each(kdb.Shapes.STexts)):
                shapes.erase(text)
    return labels


def fit(top, width):
    box = top.dbbox()
    scale = (width - 2 * MARGIN) / box.width()
    height = round(box.height() * scale) + 2 * MARGIN
    center = box.center()
    half_width = width / scale / 2
    half_height = height / scale / 2
    target = kdb.DBox(center.x - half_width, center.y - half_height, center.x + half_width, center.y + half_height)
    return target, height, scale


def plate(center, string, pixel):
    half_width = round((len(string) * GLYPH_WIDTH / 2 + PLATE_PADDING) * pixel)
    half_height = round((GLYPH_HEIGHT / 2 + PLATE_PADDING) * pixel)
    return kdb.Box(center.x - half_width, center.y - half_height, center.x + half_width, center.y + half_height)


def centered_text(shapes, string, center):
    text = kdb.Text(string, kdb.Trans(center.x, center.y))
    text.halign = kdb.HAlign.HAlignCenter
    text.valign = kdb.VAlign.VAlignCenter
    shapes.insert(text)


def draw_frames(layout, top, scale):
    frames = top.shapes(layout.insert_layer(kdb.LayerInfo("frames")))
    plates = top.shapes(layout.insert_layer(kdb.LayerInfo("plates")))
    pixel = 1 / (layout.dbu * scale)

    for instance in top.each_inst():
        child = instance.cell
        for trans in instance.cell_inst.each_cplx_trans():
            box = child.bbox().transformed(trans)
            if box.empty():
                continue
            frames.insert(box)

            # a name is left off where its plate would not fit inside the frame
            center = box.center()
            name_plate = plate(center, child.name, pixel)
            if name_plate.width() > box.width() or name_plate.height() > box.height():
                continue
            plates.insert(name_plate)
            centered_text(frames, child.name, center)


def draw_labels(layout, top, target, scale, labels):
    plates = top.shapes(layout.layer(kdb.LayerInfo("plates")))
    pixel = 1 / (layout.dbu * scale)
    inside = target.to_itype(layout.dbu)

    # pins sit on the cell edge, so a label is pushed inwards until its plate is in the picture
    for name, string, point in labels:
        box = plate(point, string, pixel)
        shift = kdb.Vector(max(0, inside.left - box.left) - max(0, box.right - inside.right),
                           max(0, inside.bottom - box.bottom) - max(0, box.top - inside.top))
        plates.insert(box.moved(shift))
        centered_text(top.shapes(layout.layer(kdb.LayerInfo(name))), string, point + shift)


def add_layer(view, source, color, pattern, width=1):
    node = lay.LayerPropertiesNode()
    node.source = source
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = pattern
    node.width = width
    view.insert_layer(view.end_layers(), node)


def make_view(layout, top, labels):
    view = lay.LayoutView()
    for key, value in (
        ("drawing-workers", "0"),
        ("background-color", "#ffffff"),
        ("grid-visible", "false"),
        ("text-visible", "true"),
        ("text-font", "0"),
        ("default-font-size", str(FONT_SIZE)),
        ("inst-visible", "false"),
        ("bitmap-oversampling", "1"),
    ):
        view.set_config(key, value)

    index = view.show_layout(layout, False)
    view.clear_layers()

    # drawing, then name plates, frames and labels on top
    for name, (color, pattern) in STYLES.items():
        layer, datatype = LAYERS[name]
        add_layer(view, f"{layer}/{datatype}@{index + 1}", color, pattern)
    add_layer(view, f"plates@{index + 1}", WHITE, SOLID)
    add_layer(view, f"frames@{index + 1}", BLACK, HOLLOW, 2)
    if labels:
        for name in LAYERS:
            if name.endswith(".label"):
                add_layer(view, f"'{name}'@{index + 1}", STYLES[name.split(".")[0]][0], HOLLOW)

    view.max_hier_levels = top.hierarchy_levels() + 1
    return view


def write_picture(gds_path, png_path, width, labels):
    layout, top = read_layout(gds_path)
    target, height, scale = fit(top, width)
    if height > MAX_HEIGHT:
        raise PictureError(f"{gds_path}: picture would be {height} pixels high, more than {MAX_HEIGHT}")
    found = take_texts(layout, top)
    draw_frames(layout, top, scale)
    if labels:
        draw_labels(layout, top, target, scale, found)
    view = make_view(layout, top, labels)

    output = Path(png_path)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(output.stem + ".tmp.png")
    try:
        view.save_image_with_options(str(temporary), width, height, 0, 1, 0, target, False)
    except RuntimeError as exc:
        temporary.unlink(missing_ok=True)
        raise PictureError(f"{png_path}: cannot write picture ({exc})") from None
    temporary.replace(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gaumira.picture",
                                     description="Render a GDS cell to a PNG floorplan picture.")
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    parser.add_argument("--labels", action="store_true", help="draw the top cell's labels")
    args = parser.parse_args(argv)
    if args.width < 4 * MARGIN:
        parser.error(f"--width must be at least {4 * MARGIN}")

    try:
        write_picture(args.gds, args.output, args.width, args.labels)
    except (PictureError, OSError) as exc:
        print(f"picture: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
