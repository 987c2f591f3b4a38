import klayout.db as db

from gaumira.checks import CheckError
from gaumira.checks.extract import LABELLED
from gaumira.params import GROUND

# quiet and digital wires closer than this need a grounded wire between them
REACH_NM = 3000


def _hull(region):
    points = sorted({(point.x, point.y) for polygon in region.each() for point in polygon.each_point_hull()})
    if len(points) < 3:
        return db.Region()

    def cross(o, a, b):
        return (a[0] - o[0]) * (b[1] - o[1]) - (a[1] - o[1]) * (b[0] - o[0])

    lower, upper = [], []
    for point in points:
        while len(lower) >= 2 and cross(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(point)
    for point in reversed(points):
        while len(upper) >= 2 and cross(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(point)
    return db.Region(db.Polygon([db.Point(x, y) for x, y in lower[:-1] + upper[:-1]]))


def near(quiet, digital):
    """Plan-view overlap, or an edge of one within the reach of an edge of the other."""
    return not (quiet & digital).is_empty() or not quiet.separation_check(digital, REACH_NM).is_empty()


def shielded(quiet, digital, ground):
    """True when ground metal cuts every path across the space between the two near parts."""
    quiet_part = quiet & digital.sized(REACH_NM)
    digital_part = digital & quiet.sized(REACH_NM)
    between = _hull(quiet_part + digital_part) - quiet - digital
    if between.is_empty():
        return False
    for piece in (between - ground).each_merged():
        grown = db.Region(piece).sized(1)
        if not grown.interacting(quiet_part).is_empty() and not grown.interacting(digital_part).is_empty():
            return False
    return True


def unshielded_runs(extraction, tags):
    """Pairs of a quiet and a digital wire within reach, on one or adjacent metals, with no ground between."""
    for net in tags:
        if net not in extraction.nets:
            raise CheckError(f"{extraction.cell}: net {net} is tagged {tags[net]} but the layout has no such net")
    wires = extraction.wires
    quiet = [net for net, tag in tags.items() if tag == "quiet"]
    digital = [net for net, tag in tags.items() if tag == "digital"]
    ground = wires.get(GROUND, {}) if tags.get(GROUND) == "supply" else {}
    runs = []
    for low, metal in enumerate(LABELLED):
        for other in LABELLED[max(0, low - 1):low + 2]:
            earthed = ground.get(metal, db.Region()) + ground.get(other, db.Region())
            for quiet_net in quiet:
                for digital_net in digital:
                    for quiet_piece in wires.get(quiet_net, {}).get(metal, db.Region()).each_merged():
                        for digital_piece in wires.get(digital_net, {}).get(other, db.Region()).each_merged():
                            one, two = db.Region(quiet_piece), db.Region(digital_piece)
                            if near(one, two) and not shielded(one, two, earthed):
                                runs.append((quiet_net, metal, digital_net, other))
    return runs
