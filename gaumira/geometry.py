import klayout.db as db

from gaumira.tech import DBU_UM, GRID, LAYERS, rule


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU_UM
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise ValueError(f"{layer} box ({x0}, {y0}; {x1}, {y1}) is off the {GRID} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{layer} box ({x0}, {y0}; {x1}, {y1}) is empty")
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

    def label(self, metal, text, x0, y0, x1, y1):
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        x, y = (x0 + x1) // 2, (y0 + y1) // 2
        self.cell.shapes(self.index[f"{metal}.label"]).insert(db.Text(text, db.Trans(x - x % GRID, y - y % GRID)))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index[layer]))

    def bbox(self):
        return self.cell.bbox()

    def to_origin(self):
        box = self.cell.bbox()
        self.cell.transform(db.Trans(-box.left, -box.bottom))

    def write(self, path):
        self.layout.write(str(path))


def cuts(low, high, size, space, margin):
    """Centres of the largest row of cuts that fits in [low, high] with margin at both ends."""
    room = high - low - 2 * margin
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    start = low + margin + (room - span) // 2
    start -= start % GRID
    return [start + size // 2 + index * (size + space) for index in range(count)]


def cut(canvas, layer, x, y, size):
    half = size // 2
    x0, y0 = x - half, y - half
    x0 -= x0 % GRID
    y0 -= y0 % GRID
    canvas.box(layer, x0, y0, x0 + size, y0 + size)


CUTS = {"licon": ("licon_size", "licon_space"), "mcon": ("mcon_size", "mcon_space")}


def cut_line(canvas, layer, at, low, high, margin=0, vertical=False):
    """A line of cuts at x = at (vertical) or y = at, spread over [low, high]; returns their centres."""
    size, space = (rule(name) for name in CUTS[layer])
    centres = cuts(low, high, size, space, margin)
    for centre in centres:
        cut(canvas, layer, at if vertical else centre, centre if vertical else at, size)
    return centres


def via(canvas, x, y):
    cut(canvas, "via", x, y, rule("via_size"))
