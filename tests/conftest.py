import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# sweep points and placement cases, every one of which make builds
CELL_FILES = sorted((ROOT / "cells").glob("*.toml")) + sorted((ROOT / "tests" / "cases" / "placements").glob("*.toml"))


def primitive_of(path):
    return tomllib.loads(path.read_text()).get("primitive")


# cells with transistors, which the device tests draw and netlist
DEVICE_FILES = [path for path in CELL_FILES if primitive_of(path) in ("mirror", "diffpair", "unit_array")]
MIRROR_FILES = [path for path in CELL_FILES if primitive_of(path) == "mirror"]
MIM_FILES = [path for path in CELL_FILES if primitive_of(path) == "mim_array"]


def loaded_packages(*modules):
    """Top-level packages that a fresh interpreter has loaded after importing the modules."""
    import subprocess
    code = f"import sys, {', '.join(modules)}; print(' '.join(sorted({{name.split('.')[0] for name in sys.modules}})))"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT, check=True)
    return set(result.stdout.split())


def npc_short(layout, cell):
    """Poly contacts under the cell that npc does not enclose by licon.15's distance, and how many there are."""
    import klayout.db as db
    from gaumira.tech import LAYERS, rule

    def shapes(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    contacts = shapes("licon") & shapes("poly")
    npc = shapes("npc")
    short = npc.enclosing_check(contacts, rule("npc_licon_enclosure"), metrics=db.Metrics.Euclidian).count()
    return short + (contacts - npc).count(), contacts.count()
