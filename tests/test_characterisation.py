import math
import os
import re
import shutil

import pytest

from benches import mirror_hand as hand
from gaumira import kit_models
from blocks.stimulator import characterisation as table
from blocks.stimulator import characterise as generator
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "characterisation"
POINTS = ROOT / "blocks" / "stimulator" / "char_points.toml"
TABLE = ROOT / "blocks" / "stimulator" / "characterisation.toml"
EPSILON_OX = 3.9 * 8.854e-12


@pytest.fixture(scope="module")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return root


# reader

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
SMALL_CORNERS = {"tt": generator.Corner("tt", "tt", 27.0), "ss_cold": generator.Corner("ss_cold", "ss", -20.0)}
SMALL_POINTS = [generator.Point(NFET, 10.0, 1.0, 10e-6, 2.5, name="nfet_10x1"),
                generator.Point(PFET, 20.0, 12.0, 10e-6, 2.5, 0.5, name="pfet_20x12")]
SMALL_SWEEP = generator.Sweep("pair", NFET, 4.0, 2.0, (1e-6, 2e-6), (0.0, 0.5, 1.0), (0.1, 0.2, 0.4, 0.8))


def grid_value(current, vsb, vds):
    """Sweep figures by grid index, bent in both vsb and vds so that the interpolation shows."""
    return 1e-6 * (100 * current + 10 * vsb * vsb + vds * vds + 1)


def small_table(tmp_path, edit=None):
    point_figures = {name: 0.5 + index for index, name in enumerate(generator.FIGURES)}
    results = {corner: [dict(point_figures, vgs=0.9 + 0.1 * offset) for offset in range(2)]
               for corner in SMALL_CORNERS}
    # ss_cold holds twice the tt figures
    sweeps = {corner: [[{name: grid_value(current, vsb, vds) * (2 if corner == "ss_cold" else 1)
                         for name in generator.SWEEP_FIGURES}
                        for current in range(2) for vsb in range(3) for vds in range(4)]]
              for corner in SMALL_CORNERS}
    text = generator.table_text(SMALL_POINTS, [SMALL_SWEEP], SMALL_CORNERS, results, sweeps, "small.toml")
    if edit:
        text = edit(text)
    path = tmp_path / "table.toml"
    path.write_text(text)
    return path


@pytest.fixture
def small(tmp_path):
    return table.load(small_table(tmp_path))


def test_lookup_returns_the_point(small):
    figures = small.lookup(NFET, 10.0, 1.0, 10e-6, 2.5, "ss_cold")
    assert figures["vgs"] == 0.9
    assert figures["isub"] == 7.5


def test_lookup_with_body_bias(small):
    assert small.lookup(PFET, 20.0, 12.0, 10e-6, 2.5, "tt", vsb=0.5)["vgs"] == 1.0
    with pytest.raises(table.TableError, match="no point pfet_g5v0d10v5 w = 20 l = 12 .* vsb = 0"):
        small.lookup(PFET, 20.0, 12.0, 10e-6, 2.5, "tt")


def test_table_corners_follow_the_file(small):
    assert small.corners == ("tt", "ss_cold")


def test_reader_refuses_a_missing_file():
    with pytest.raises(table.TableError, match="cannot read"):
        table.load(CASES / "absent.toml")


def test_reader_refuses_a_garbled_file():
    with pytest.raises(table.TableError, match="table_garbled.toml"):
        table.load(CASES / "table_garbled.toml")


def test_reader_refuses_a_missing_figure(tmp_path):
    path = small_table(tmp_path, lambda text: text.replace("gsub = 8.5\n", "", 1))
    with pytest.raises(table.TableError, match="no figure gsub"):
        table.load(path)


def test_reader_refuses_a_figure_that_is_text(tmp_path):
    path = small_table(tmp_path, lambda text: text.replace("gm = 2.5\n", "gm = '2.5'\n", 1))
    with pytest.raises(table.TableError, match="gm = '2.5' is not a finite number"):
        table.load(path)


def test_reader_refuses_a_table_without_corners(tmp_path):
    path = small_table(tmp_path, lambda text: text.replace("[[corner]]", "[[corners]]"))
    with pytest.raises(table.TableError, match="unknown top-level keys corners"):
        table.load(path)


def test_lookup_refuses_a_missing_point(small):
    with pytest.raises(table.TableError, match="no point nfet_g5v0d10v5 w = 10 l = 2"):
        small.lookup(NFET, 10.0, 2.0, 10e-6, 2.5, "tt")


def test_lookup_refuses_a_missing_corner(small):
    with pytest.raises(table.TableError, match="no corner 'ff_hot'"):
        small.lookup(NFET, 10.0, 1.0, 10e-6, 2.5, "ff_hot")


@pytest.mark.parametrize("scale, found", [(1 + 0.9e-9, True), (1 - 0.9e-9, True), (1 + 1.1e-9, False),
                                          (1 - 1.1e-9, False)])
def test_key_tolerance(small, scale, found):
    if found:
        small.lookup(NFET, 10.0, 1.0, 10e-6 * scale, 2.5, "tt")
    else:
        with pytest.raises(table.TableError, match="no point"):
            small.lookup(NFET, 10.0, 1.0, 10e-6 * scale, 2.5, "tt")


# sweeps in the table

def sweep_at(loaded, current, vds, vsb=0.0, corner="tt", **shape):
    shape = {"device": NFET, "w": 4.0, "l": 2.0, **shape}
    return loaded.at(shape["device"], shape["w"], shape["l"], current, vds, corner, vsb=vsb)


def test_exact_hit_returns_the_grid_value(small):
    figures = sweep_at(small, 1e-6, 0.4, 0.5)
    assert figures["vgs"] == 15e-6
    assert figures["gm_over_id"] == pytest.approx(15.0, rel=1e-12)
    assert set(figures) == set(generator.SWEEP_FIGURES) | {"gm_over_id"}


def test_interpolation_in_vds(small):
    # 0.3 V is halfway from 0.2 to 0.4 V: (112 + 115) / 2 uS at 2 uA and vsb 0.5 V
    figures = sweep_at(small, 2e-6, 0.3, 0.5)
    assert figures["gm"] == pytest.approx(113.5e-6, rel=1e-9)
    assert figures["gm_over_id"] == pytest.approx(56.75, rel=1e-9)


def test_interpolation_in_vsb(small):
    # 0.25 V is halfway from 0 to 0.5 V: (5 + 15) / 2 uS at 1 uA and vds 0.4 V
    assert sweep_at(small, 1e-6, 0.4, 0.25)["gds"] == pytest.approx(10e-6, rel=1e-9)


def test_bilinear_interpolation(small):
    # vsb 0.75 V is halfway from 0.5 to 1.0 V, vds 0.7 V three quarters from 0.4 to 0.8 V:
    # rows 0.25 * 115 + 0.75 * 120 = 118.75 and 0.25 * 145 + 0.75 * 150 = 148.75, mean 133.75
    assert sweep_at(small, 2e-6, 0.7, 0.75)["vdsat"] == pytest.approx(133.75e-6, rel=1e-9)
    assert sweep_at(small, 2e-6, 0.7, 0.75, corner="ss_cold")["vdsat"] == pytest.approx(267.5e-6, rel=1e-9)


@pytest.mark.parametrize("vds, vsb, message", [
    (0.1 - 1e-6, 0.0, "vds = 0.099999 vsb = 0 lies outside sweep pair .* vds 0.1 to 0.8 V"),
    (0.8 + 1e-6, 0.0, "vds = 0.800001 vsb = 0 lies outside sweep pair"),
    (0.4, -1e-6, "vsb = -1e-06 lies outside sweep pair .* vsb 0 to 1 V"),
    (0.4, 1.0 + 1e-6, "vsb = 1 lies outside sweep pair"),
])
def test_interpolation_refuses_a_bias_past_the_ends(small, vds, vsb, message):
    with pytest.raises(table.TableError, match=message):
        sweep_at(small, 1e-6, vds, vsb)


@pytest.mark.parametrize("vds, vsb", [(0.1, 0.0), (0.8, 0.0), (0.4, 1.0), (0.1 + 0.9e-9, 0.0), (0.8, 1.0)])
def test_interpolation_takes_the_ends(small, vds, vsb):
    sweep_at(small, 1e-6, vds, vsb)


def test_interpolation_refuses_a_current_not_in_the_list(small):
    with pytest.raises(table.TableError, match=r"current = 1.5e-06 .*\(current 1e-06, 2e-06 A"):
        sweep_at(small, 1.5e-6, 0.4)


@pytest.mark.parametrize("scale, found", [(1 + 0.9e-9, True), (1 - 0.9e-9, True), (1 + 1.1e-9, False)])
def test_sweep_current_tolerance(small, scale, found):
    if found:
        sweep_at(small, 2e-6 * scale, 0.4)
    else:
        with pytest.raises(table.TableError, match="lies outside"):
            sweep_at(small, 2e-6 * scale, 0.4)


def test_interpolation_refuses_a_missing_corner(small):
    with pytest.raises(table.TableError, match="no corner 'ff_hot'"):
        sweep_at(small, 1e-6, 0.4, corner="ff_hot")


def test_interpolation_refuses_a_device_without_a_sweep(small):
    with pytest.raises(table.TableError, match="no sweep of nfet_g5v0d10v5 w = 4 l = 3"):
        sweep_at(small, 1e-6, 0.4, l=3.0)
    with pytest.raises(table.TableError, match="no sweep of pfet_g5v0d10v5 w = 4 l = 2"):
        sweep_at(small, 1e-6, 0.4, device=PFET)


def test_at_falls_back_to_an_exact_point(small):
    figures = small.at(PFET, 20.0, 12.0, 10e-6, 2.5, "tt", vsb=0.5)
    assert figures["sigma_pct"] == 10.5
    with pytest.raises(table.TableError, match="no sweep of pfet_g5v0d10v5 w = 20 l = 12"):
        small.at(PFET, 20.0, 12.0, 10e-6, 2.6, "tt", vsb=0.5)


def test_sweep_figures_carry_no_mismatch(small):
    with pytest.raises(table.TableError, match="no figure 'sigma_pct'"):
        sweep_at(small, 1e-6, 0.4)["sigma_pct"]


def first_array(text, name):
    start = text.index("[sweep.tt]")
    return text.index(f"{name} = [", start)


def test_reader_refuses_a_short_sweep_array(tmp_path):
    def drop(text):
        start = first_array(text, "gds")
        comma = text.index(", ", start)
        return text[:comma] + text[text.index(", ", comma + 2):]

    with pytest.raises(table.TableError, match=r"\(pair\) \[tt\]: gds holds 23 values, not 24"):
        table.load(small_table(tmp_path, drop))


def test_reader_refuses_a_long_sweep_array(tmp_path):
    def add(text):
        start = first_array(text, "gds")
        return text[:start] + text[start:].replace("[", "[1e-06, ", 1)

    with pytest.raises(table.TableError, match="gds holds 25 values, not 24"):
        table.load(small_table(tmp_path, add))


def test_reader_refuses_text_in_a_sweep_array(tmp_path):
    def garble(text):
        start = first_array(text, "isub")
        return text[:start] + text[start:].replace("[", "['1e-06', ", 1).replace(", 1e-06", "", 1)

    with pytest.raises(table.TableError, match="isub = '1e-06' is not a finite number"):
        table.load(small_table(tmp_path, garble))


def test_reader_refuses_an_unsorted_sweep_axis(tmp_path):
    path = small_table(tmp_path, lambda text: text.replace("vds = [0.1, 0.2, 0.4, 0.8]", "vds = [0.1, 0.4, 0.2, 0.8]"))
    with pytest.raises(table.TableError, match="vds is not strictly rising"):
        table.load(path)


def test_reader_refuses_repeated_sweeps(tmp_path):
    def repeat(text):
        start = text.index("[[sweep]]")
        return text + "\n" + text[start:].replace('name = "pair"', 'name = "again"')

    with pytest.raises(table.TableError, match="sweep 2 \\(again\\): repeats a current and vsb of sweep pair"):
        table.load(small_table(tmp_path, repeat))


def test_table_says_it_is_generated(tmp_path):
    lines = small_table(tmp_path).read_text().splitlines()
    assert lines[0].startswith("# generated by blocks/stimulator/characterise.py from small.toml")
    assert "current, then vsb, then vds" in lines[2]


# corners

def limits_file(tmp_path, body):
    path = tmp_path / "limits.toml"
    path.write_text(body)
    return path


def test_corners_of_the_specification():
    corners = generator.read_corners()
    assert list(corners) == ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold",
                             "sf_hot", "fs_cold", "fs_hot"]
    assert corners["sf_hot"] == generator.Corner("sf_hot", "sf", 85.0)
    assert corners["tt_cold"].temp == -20.0


def test_every_corner_section_is_in_the_model_set(pdk_root):
    library = generator.library_path(pdk_root)
    generator.check_sections(generator.read_corners(), library)
    assert {"tt", "ss", "ff", "sf", "fs"} <= generator.model_sections(library)


@pytest.mark.parametrize("body, message", [
    ('[[corner]]\nname = "tt"\ntemp = 27\n', "corner 'tt': no process"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\n', "corner 'tt': no temp"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = "warm"\n', "temp = 'warm' is not a number"),
    ('[[corner]]\nprocess = "tt"\ntemp = 27\n', "corner 1: no name"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n' * 2, "corner 'tt': appears twice"),
    ('kind = "analog"\n', "no [[corner]] tables"),
])
def test_limits_are_refused(tmp_path, body, message):
    with pytest.raises(generator.CharacteriseError, match=re.escape(message)):
        generator.read_corners(limits_file(tmp_path, body))


def test_a_section_the_model_set_lacks_fails(tmp_path):
    corners = generator.read_corners(limits_file(tmp_path, '[[corner]]\nname = "tt_mc"\nprocess = "tm"\ntemp = 27\n'))
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.endl tt\n.lib ss\n.endl ss\n")
    with pytest.raises(generator.CharacteriseError, match="corner 'tt_mc' names model section 'tm', which .* lacks "
                                                          r"\(it has ss, tt\)"):
        generator.check_sections(corners, library)


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(generator.CharacteriseError, match="cannot read"):
        generator.read_corners(tmp_path / "absent.toml")


# points file

def test_points_at_the_kit_limits_are_read():
    point, = generator.read_points(CASES / "points_at_limits.toml")
    assert (point.w, point.l) == (0.42, 0.5)


@pytest.mark.parametrize("case, message", [
    ("points_narrow", "w = 0.41 um is below"),
    ("points_short", "l = 0.49 um is below"),
    ("points_unknown_device", "device 'nfet_01v8' is not one of"),
    ("points_zero_current", "current = 0 A must be positive"),
    ("points_negative_current", "current = -1e-06 A must be positive"),
    ("points_zero_vds", "vds = 0 V must be positive"),
    ("points_twice", "as point 1"),
    ("points_no_vds", "no vds"),
    ("points_text_current", "current = '1u' is not a number"),
    ("points_unknown_key", "unknown keys vgs"),
    ("points_garbled", "points_garbled.toml"),
    ("points_absent", "cannot read"),
])
def test_points_are_refused(case, message):
    with pytest.raises(generator.CharacteriseError, match=re.escape(message)):
        generator.read_points(CASES / f"{case}.toml")


SWEEP = """[[sweep]]
name = "mcg"
device = "nfet_g5v0d10v5"
w = 9.6
l = 2.0
current = [5.8e-07, 3e-06]
vds = [0.2, 0.4, 0.6]
vsb = [0.0, 0.2]
"""


def points_file(tmp_path, text):
    path = tmp_path / "points.toml"
    path.write_text(text)
    return path


def test_sweep_expands_to_its_grid(tmp_path):
    sweep, = generator.read_sweeps(points_file(tmp_path, SWEEP))
    grid = sweep.points()
    assert len(grid) == 12
    assert [(point.current, point.vsb, point.vds) for point in grid[:4]] == [
        (5.8e-07, 0.0, 0.2), (5.8e-07, 0.0, 0.4), (5.8e-07, 0.0, 0.6), (5.8e-07, 0.2, 0.2)]
    assert grid[-1].key == ("nfet_g5v0d10v5", 9.6, 2.0, 3e-06, 0.6, 0.2)
    assert not any(point.pairs for point in grid)


def test_sweep_takes_a_single_current_and_no_vsb(tmp_path):
    text = SWEEP.replace("current = [5.8e-07, 3e-06]", "current = 5e-07").replace("vsb = [0.0, 0.2]\n", "")
    sweep, = generator.read_sweeps(points_file(tmp_path, text))
    assert (sweep.currents, sweep.vsbs) == ((5e-07,), (0.0,))


@pytest.mark.parametrize("old, new, message", [
    ("vds = [0.2, 0.4, 0.6]", "vds = [0.2, 0.6, 0.4]", "vds is not rising (0.6 before 0.4)"),
    ("vds = [0.2, 0.4, 0.6]", "vds = [0.2, 0.4, 0.4]", "vds repeats 0.4"),
    ("vds = [0.2, 0.4, 0.6]", "vds = []", "vds is an empty list"),
    ("vds = [0.2, 0.4, 0.6]", "vds = 0.4", "vds = 0.4 is not a list"),
    ("vds = [0.2, 0.4, 0.6]", "vds = [0.0, 0.4]", "vds = 0 V must be positive"),
    ("vds = [0.2, 0.4, 0.6]", 'vds = [0.2, "0.4"]', "vds = '0.4' is not a number"),
    ("current = [5.8e-07, 3e-06]", "current = [3e-06, 5.8e-07]", "current is not rising"),
    ("current = [5.8e-07, 3e-06]", "current = []", "current is an empty list"),
    ("vsb = [0.0, 0.2]", "vsb = [0.2, 0.2]", "vsb repeats 0.2"),
    ("vsb = [0.0, 0.2]", "vsb = [-0.1, 0.2]", "vsb = -0.1 V must not be negative"),
    ('name = "mcg"\n', "", "no name"),
    ("l = 2.0", "l = 2.0\nsigma_pct = 1", "unknown keys sigma_pct"),
])
def test_sweeps_are_refused(tmp_path, old, new, message):
    assert old in SWEEP
    with pytest.raises(generator.CharacteriseError, match=re.escape(message)):
        generator.read_plan(points_file(tmp_path, SWEEP.replace(old, new)))


def test_a_sweep_that_repeats_another_is_refused(tmp_path):
    other = SWEEP.replace('"mcg"', '"mcg_high"').replace("[5.8e-07, 3e-06]", "[3e-06, 1e-05]")
    other = other.replace("[0.0, 0.2]", "[0.2, 0.4]")
    with pytest.raises(generator.CharacteriseError, match="repeats a current and vsb of sweep mcg"):
        generator.read_plan(points_file(tmp_path, SWEEP + "\n" + other))


def test_sweeps_that_share_no_grid_point_are_read(tmp_path):
    other = SWEEP.replace('"mcg"', '"mcg_high"').replace("[0.0, 0.2]", "[0.4, 0.6]")
    assert len(generator.read_sweeps(points_file(tmp_path, SWEEP + "\n" + other))) == 2


def test_a_sweep_name_is_taken_once(tmp_path):
    other = SWEEP.replace("w = 9.6", "w = 9.0")
    with pytest.raises(generator.CharacteriseError, match="name 'mcg' is taken"):
        generator.read_plan(points_file(tmp_path, SWEEP + "\n" + other))


def test_point_body_bias(tmp_path):
    text = '[[point]]\ndevice = "pfet_g5v0d10v5"\nw = 4.0\nl = 2.0\ncurrent = 1e-06\nvds = 1.0\nvsb = 0.5\n'
    point, = generator.read_points(points_file(tmp_path, text))
    assert point.vsb == 0.5
    with pytest.raises(generator.CharacteriseError, match="vsb = -0.5 V must not be negative"):
        generator.read_points(points_file(tmp_path, text.replace("0.5", "-0.5")))


def test_the_same_point_at_another_vsb_is_read(tmp_path):
    text = '[[point]]\ndevice = "pfet_g5v0d10v5"\nw = 4.0\nl = 2.0\ncurrent = 1e-06\nvds = 1.0\n'
    assert len(generator.read_points(points_file(tmp_path, text + text + "vsb = 0.5\n"))) == 2


def test_an_empty_points_file_fails(tmp_path):
    with pytest.raises(generator.CharacteriseError, match=r"no \[\[point\]\] or \[\[sweep\]\] tables"):
        generator.read_plan(points_file(tmp_path, "# nothing\n"))


def test_the_committed_points_file_is_read():
    points, sweeps = generator.read_plan(POINTS)
    assert len(points) == 65
    assert [sweep.name for sweep in sweeps][:3] == ["m1", "m3", "mcg"]
    m4 = next(sweep for sweep in sweeps if sweep.name == "m4")
    assert m4.vdss[:3] == (0.05, 0.1, 0.15) and m4.vdss[-4:] == (1.5, 2.0, 2.5, 3.0) and len(m4.vdss) == 33


# deck

CORNER = generator.Corner("tt", "tt", 27.0)
BIASED_N = generator.Point(NFET, 20.0, 2.0, 1e-5, 1.2, 0.4)
BIASED_P = generator.Point(PFET, 8.0, 2.0, 3e-6, 1.25, 0.8)


def test_body_source_sits_beyond_the_source():
    text = generator.deck([BIASED_N, BIASED_P], CORNER, "lib.spice")
    assert "vb0 b0 0 -0.4\n" in text
    assert "vb1 b1 0 0.8\n" in text
    assert "vd1 d1 0 -1.25\n" in text
    assert "x1 d1 g1 0 b1 sky130_fd_pr__pfet_g5v0d10v5 " in text


def test_unbiased_body_is_at_the_source():
    text = generator.deck([generator.Point(NFET, 10.0, 1.0, 1e-5, 2.5)], CORNER, "lib.spice")
    assert "vb0 b0 0 0\n" in text


def test_deck_prints_the_new_figures():
    text = generator.deck([BIASED_N, BIASED_P], CORNER, "lib.spice")
    for index, point in enumerate((BIASED_N, BIASED_P)):
        device = f"@m.x{index}.msky130_fd_pr__{point.device}"
        assert f"let p{index}_vdsat = abs({device}[vdsat])" in text
        assert f"let p{index}_gmbs = abs({device}[gmbs])" in text
        assert f"let p{index}_isub = {point.sign} * i(vb{index})" in text
        for name in ("vdsat", "gmbs", "isub", "isub_up", "isub_down"):
            assert f"print p{index}_{name}\n" in text
    assert "alter vd1 dc = -1.26\n" in text
    assert "alter vd1 dc = -1.24\n" in text


def test_corner_sets_section_and_temperature():
    text = generator.deck([BIASED_N], generator.Corner("sf_hot", "sf", 85.0), "lib.spice")
    assert "\n.lib lib.spice sf\n" in text and "\n.temp 85\n" in text


def test_pairs_sit_at_the_body_bias():
    text = generator.pair_deck([BIASED_P], CORNER, "lib.spice")
    assert "vpb0 bp0 0 0.8\n" in text
    assert "xp0a0 dp0a0 gp0 0 bp0 sky130_fd_pr__pfet_g5v0d10v5" in text


def test_sweep_runs_load_no_pairs():
    grid = generator.Sweep("m", NFET, 4.0, 2.0, (1e-6,), (0.0,), (0.5, 1.0)).points()
    assert "source" not in generator.deck(grid, CORNER, "lib.spice")
    runs = generator.runs([BIASED_N], [generator.Sweep("m", NFET, 4.0, 2.0, (1e-6, 2e-6), (0.0,),
                                                       tuple(0.01 * step for step in range(1, 101)))])
    assert [name for name, _ in runs] == ["points", "sweeps0", "sweeps1"]
    assert [len(chunk) for _, chunk in runs] == [1, generator.SWEEP_CHUNK, 200 - generator.SWEEP_CHUNK]


def test_jobs_must_be_positive(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    with pytest.raises(SystemExit):
        generator.main(["--jobs", "0"])


# reading the ngspice log

POINT = generator.Point("nfet_g5v0d10v5", 10.0, 1.0, 10e-6, 2.5)


def log_values(current=10e-6):
    values = {"p0_vgs": 0.9, "p0_id": current, "p0_vth": 0.8, "p0_gm": 1.3e-4, "p0_gds": 2.8e-7,
              "p0_gmbs": 3.1e-5, "p0_vdsat": 0.11, "p0_cgg": 1.9e-14, "p0_isub": 2e-11, "p0_isub_up": 2.3e-11, "p0_isub_down": 1.9e-11,
              "p0_gatepair": 0.9}
    for pair in range(generator.PAIRS):
        values[f"p0_a{pair}"] = 10e-6 * (1 + 0.01 * math.sin(pair + 1))
        values[f"p0_b{pair}"] = 10e-6 * (1 + 0.01 * math.cos(pair + 1))
    return values


def test_figures_from_the_log():
    figures = generator.figures(log_values(), 0, POINT)
    assert figures["gm_over_id"] == pytest.approx(13.0)
    assert figures["gsub"] == pytest.approx(2e-10)
    assert (figures["gmbs"], figures["vdsat"]) == (3.1e-5, 0.11)
    assert list(figures) == list(generator.FIGURES)


def test_sweep_figures_from_the_log():
    values = {key: value for key, value in log_values().items() if not key[3:4] in "ab" and "pair" not in key}
    point = generator.Point("pfet_g5v0d10v5", 10.0, 1.0, 10e-6, 2.5, pairs=False)
    figures = generator.figures(values, 0, point)
    assert set(figures) == set(generator.SWEEP_FIGURES) | {"gm_over_id"}


@pytest.mark.parametrize("name", ["p0_vdsat", "p0_gmbs"])
def test_a_new_figure_missing_from_the_log_fails(name):
    values = log_values()
    del values[name]
    with pytest.raises(generator.CharacteriseError, match=f"printed no {name}"):
        generator.figures(values, 0, POINT)


@pytest.mark.parametrize("scale", [1 + 0.9e-6, 1 - 0.9e-6])
def test_gate_search_within_tolerance(scale):
    generator.figures(log_values(10e-6 * scale), 0, POINT)


@pytest.mark.parametrize("scale", [1 + 1.1e-6, 1 - 1.1e-6])
def test_gate_search_past_tolerance(scale):
    with pytest.raises(generator.CharacteriseError, match="gate search ended"):
        generator.figures(log_values(10e-6 * scale), 0, POINT)


def test_a_value_missing_from_the_log_fails():
    values = log_values()
    del values["p0_isub_down"]
    with pytest.raises(generator.CharacteriseError, match="printed no p0_isub_down"):
        generator.figures(values, 0, POINT)


def test_a_garbled_log_line_fails():
    with pytest.raises(generator.CharacteriseError, match="not a number"):
        generator.printed("p0_gm = 1.2.3e-4\n")


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(generator.CharacteriseError, match="p0_gm is nan"):
        generator.figures({**log_values(), **generator.printed("p0_gm = nan\n")}, 0, POINT)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_devices_with_one_draw_are_refused(order):
    values = log_values()
    values["p0_b7"] = values["p0_a3"]
    first, second = ("p0_a3", "p0_b7")[::order]
    values[first] = values[second]
    with pytest.raises(generator.CharacteriseError, match="did not draw their own mismatch"):
        generator.figures(values, 0, POINT)


@pytest.mark.parametrize("factor, refused", [(0.59, True), (0.61, False), (1.59, False), (1.61, True)])
def test_pair_spread_limits(factor, refused):
    # one device spreads 1.414 %, so independent draws give a ratio spread near 2 %
    currents = [1.01e-6, 0.99e-6]
    if refused:
        with pytest.raises(generator.CharacteriseError, match="not near sqrt"):
            generator.check_pair_spread(2.0 * factor, currents, POINT)
    else:
        generator.check_pair_spread(2.0 * factor, currents, POINT)


def test_sigma_of_a_two_sample_ratio():
    assert generator.sigma_pct([1.01, 0.99]) == pytest.approx(100 * math.sqrt(2) * 0.01)


def test_table_numbers_stay_floats():
    assert [generator.toml_float(value) for value in (3.0, 1e-05, -2.5e-11)] == ["3.0", "1e-05", "-2.5e-11"]


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(generator.CharacteriseError, match="no combined model set"):
        generator.run_corner([POINT], "tt", tmp_path)


def test_a_deck_that_ngspice_cannot_run_fails():
    with pytest.raises(generator.CharacteriseError, match="ngspice exited") as failure:
        generator.run_deck("broken\n.control\nsource absent.sp\n.endc\n.end\n", "broken")
    shutil.rmtree(str(failure.value).rsplit("log in ", 1)[1])


def test_an_unknown_corner_fails(pdk_root):
    # tt_hot is a corner of the specification now, so an invented name stands in
    with pytest.raises(generator.CharacteriseError, match="corner 'tt_warm'"):
        generator.run_corner([POINT], "tt_warm", pdk_root)


# the committed table

@pytest.fixture(scope="module")
def committed():
    return table.load(TABLE)


def test_committed_table_holds_every_point(committed):
    assert TABLE.read_text().startswith("# generated by blocks/stimulator/characterise.py from char_points.toml")
    points, sweeps = generator.read_plan(POINTS)
    assert len(committed) == len(points)
    assert committed.corners == tuple(generator.read_corners())
    for point in points:
        for corner in committed.corners:
            figures = committed.lookup(*point.key[:5], corner, vsb=point.vsb)
            assert set(figures) == set(generator.FIGURES)


def test_committed_table_holds_every_sweep(committed):
    sweeps = generator.read_sweeps(POINTS)
    assert [sweep.name for sweep in committed.sweeps] == [sweep.name for sweep in sweeps]
    for own, sweep in zip(committed.sweeps, sweeps):
        assert (own.device, own.w, own.l) == (sweep.device, sweep.w, sweep.l)
        assert (own.currents, own.vsbs, own.vdss) == (sweep.currents, sweep.vsbs, sweep.vdss)
        assert set(own.corners) == set(committed.corners)


def test_module_corners_follow_the_committed_table(committed):
    assert table.CORNERS == committed.corners
    assert len(table.CORNERS) == 11


def test_committed_table_is_small():
    assert TABLE.stat().st_size < 2_000_000


def test_committed_sweep_at_a_point_of_the_points_file(committed):
    # the m3 sweep and the m3_lower_code31 point are separate instances at one bias
    point = committed.lookup("nfet_g5v0d10v5", 20.0, 2.0, 1e-05, 1.61, "tt")
    swept = committed.at("nfet_g5v0d10v5", 20.0, 2.0, 1e-05, 1.61, "tt")
    assert swept["vgs"] == pytest.approx(point["vgs"], rel=2e-3)
    assert swept["gds"] == pytest.approx(point["gds"], rel=0.1)


PFET_SWEEP = "ota_mirror_p"
PFET_CORNER = "tt"
PFET_VDS = 4.1


def sweep_named(loaded, name):
    return next(sweep for sweep in loaded.sweeps if sweep.name == name)


def test_pfet_isub_leaves_the_drain_into_the_body(committed):
    sweep = sweep_named(committed, PFET_SWEEP)
    isub = sweep.corners[PFET_CORNER]["isub"]
    assert all(value > 0 for value in isub)
    assert isub[-1] > 10 * isub[0]


def test_pfet_gsub_against_the_sweep(committed):
    sweep = sweep_named(committed, PFET_SWEEP)
    index = sweep.vdss.index(PFET_VDS)
    arrays = sweep.corners[PFET_CORNER]
    slope = (arrays["isub"][index + 1] - arrays["isub"][index - 1]) / (sweep.vdss[index + 1] - sweep.vdss[index - 1])
    assert arrays["gsub"][index] > 0
    assert arrays["gsub"][index] == pytest.approx(slope, rel=0.2)


def test_body_bias_raises_the_threshold(committed):
    low = committed.at("nfet_g5v0d10v5", 20.0, 2.0, 1e-05, 1.0, "tt", vsb=0.0)
    high = committed.at("nfet_g5v0d10v5", 20.0, 2.0, 1e-05, 1.0, "tt", vsb=1.6)
    assert high["vth"] > low["vth"] + 0.1
    assert high["gmbs"] < low["gmbs"]


# second opinions at tt

WEAK = generator.Point("pfet_g5v0d10v5", 20.0, 12.0, 0.32e-6, 2.5)
SUBSTRATE = generator.Point("nfet_g5v0d10v5", 10.0, 1.0, 10e-6, 4.3)
STRONG = generator.Point("pfet_g5v0d10v5", 4.0, 16.0, 10e-6, 2.5)
BIASED = generator.Point("nfet_g5v0d10v5", 20.0, 2.0, 10e-6, 1.2, 0.8, pairs=False)
CHECKED = (WEAK, SUBSTRATE, STRONG, BIASED)
GATE_STEP = 1e-3
DRAIN_STEP = 1e-3
SUB_STEP = 2e-3
BODY_STEP = 2e-3


@pytest.fixture(scope="module")
def measured(pdk_root):
    return dict(zip(CHECKED, generator.run_corner(list(CHECKED), "tt", pdk_root)))


def biases(point, figures):
    """Name, V_GS, |V_DS| and |V_SB| of each instance of the direct run."""
    vgs, vds, vsb = figures["vgs"], point.vds, point.vsb
    found = [("centre", vgs, vds, vsb), ("gate_up", vgs + GATE_STEP / 2, vds, vsb),
             ("gate_down", vgs - GATE_STEP / 2, vds, vsb), ("drain_up", vgs, vds + DRAIN_STEP / 2, vsb),
             ("drain_down", vgs, vds - DRAIN_STEP / 2, vsb), ("body_up", vgs, vds + SUB_STEP / 2, vsb),
             ("body_down", vgs, vds - SUB_STEP / 2, vsb)]
    if vsb:
        found += [("bias_up", vgs, vds, vsb + BODY_STEP / 2), ("bias_down", vgs, vds, vsb - BODY_STEP / 2)]
    return found


@pytest.fixture(scope="module")
def direct(pdk_root, measured):
    """Each device held at the table's V_GS by plain sources, one instance a bias."""
    library = generator.library_path(pdk_root)
    lines = ["direct run of the checked points", f".lib {library} tt", f".option gmin={generator.GMIN}",
             ".temp 27"]
    control = [".control", "set num_threads=1", "set numdgt=12", "op"]
    for index, point in enumerate(CHECKED):
        device = f"sky130_fd_pr__{point.device}"
        for name, vgs, vds, vsb in biases(point, measured[point]):
            node = f"{name}{index}"
            lines += [f"vg{node} g{node} 0 {point.sign * vgs!r}", f"vd{node} d{node} 0 {point.sign * vds!r}",
                      f"vb{node} b{node} 0 {-point.sign * vsb!r}",
                      f"x{node} d{node} g{node} 0 b{node} {device} {generator.geometry(point)}"]
            control += [f"let p{index}_{name} = abs(i(vd{node}))", f"print p{index}_{name}",
                        f"let p{index}_{name}_body = {point.sign} * i(vb{node})", f"print p{index}_{name}_body"]
        control += [f"let p{index}_model_isub = @m.xcentre{index}.m{device}[isub]", f"print p{index}_model_isub"]
    log = generator.run_deck("\n".join(lines + control + [".endc", ".end", ""]), "direct")
    values = generator.printed(log)
    return {point: {key.split("_", 1)[1]: value for key, value in values.items() if key.startswith(f"p{index}_")}
            for index, point in enumerate(CHECKED)}


@pytest.mark.parametrize("point", CHECKED, ids=lambda point: point.label)
def test_vgs_carries_the_current(point, direct):
    assert direct[point]["centre"] == pytest.approx(point.current, rel=1e-5)


@pytest.mark.parametrize("point", CHECKED, ids=lambda point: point.label)
def test_gm_against_the_gate_slope(point, measured, direct):
    # gm is the channel's, so the substrate current that leaves by the body is taken off the drain current
    def channel(name):
        return direct[point][name] - direct[point].get(f"{name}_body", 0.0)

    slope = (channel("gate_up") - channel("gate_down")) / GATE_STEP
    assert measured[point]["gm"] == pytest.approx(slope, rel=5e-3)


@pytest.mark.parametrize("point", [WEAK, STRONG], ids=lambda point: point.label)
def test_gds_against_the_drain_slope(point, measured, direct):
    slope = (direct[point]["drain_up"] - direct[point]["drain_down"]) / DRAIN_STEP
    assert measured[point]["gds"] == pytest.approx(slope, rel=1e-2)


def test_gm_over_id_by_hand(measured):
    for point, figures in measured.items():
        assert figures["gm_over_id"] == pytest.approx(figures["gm"] / point.current, rel=1e-6)


def test_isub_against_a_direct_run(measured, direct):
    assert measured[SUBSTRATE]["isub"] > 0
    assert measured[SUBSTRATE]["isub"] == pytest.approx(direct[SUBSTRATE]["centre_body"], rel=1e-3)


def test_isub_is_impact_ionisation_at_high_vds(measured, direct):
    assert measured[SUBSTRATE]["isub"] == pytest.approx(direct[SUBSTRATE]["model_isub"], rel=0.05)


def test_gsub_against_a_finer_step(measured, direct):
    slope = (direct[SUBSTRATE]["body_up_body"] - direct[SUBSTRATE]["body_down_body"]) / SUB_STEP
    assert measured[SUBSTRATE]["gsub"] > 0
    assert measured[SUBSTRATE]["gsub"] == pytest.approx(slope, rel=0.02)


def test_pfet_isub_against_a_direct_run(measured, direct):
    # the pfet's body current flows into its body, so isub is the body current with its sign turned
    assert direct[STRONG]["model_isub"] > 0
    assert measured[STRONG]["isub"] > 0
    assert measured[STRONG]["isub"] == pytest.approx(direct[STRONG]["centre_body"], rel=1e-3)


@pytest.mark.parametrize("point", [STRONG, BIASED], ids=lambda point: point.label)
def test_gsub_of_pfets_and_biased_nfets_against_a_finer_step(point, measured, direct):
    slope = (direct[point]["body_up_body"] - direct[point]["body_down_body"]) / SUB_STEP
    assert measured[point]["gsub"] == pytest.approx(slope, rel=0.02)


def test_gmbs_against_the_body_slope(measured, direct):
    # a deeper reverse bias lowers the current, and gmbs is its slope against V_BS
    def channel(name):
        return direct[BIASED][name] - direct[BIASED][f"{name}_body"]

    slope = (channel("bias_down") - channel("bias_up")) / BODY_STEP
    assert measured[BIASED]["gmbs"] > 0
    assert measured[BIASED]["gmbs"] == pytest.approx(slope, rel=5e-3)


# the biased nfet was meant as a second strong-inversion case, but it sits in moderate inversion
# (V_GS - V_T of 0.11 V, g_m / I_D of 12.9 /V), where vdsat keeps a floor of a few kT/q above the overdrive
VDSAT_MISS = pytest.mark.xfail(reason="moderate inversion, vdsat is 1.14 times V_GS - V_T", strict=True)


@pytest.mark.parametrize("point", [STRONG, pytest.param(BIASED, marks=VDSAT_MISS)], ids=lambda point: point.label)
def test_vdsat_against_the_overdrive(point, measured):
    # in strong inversion the model's vdsat sits below V_GS - V_T, by the bulk charge and velocity saturation
    figures = measured[point]
    assert figures["vdsat"] < point.vds
    assert 0.6 < figures["vdsat"] / (figures["vgs"] - figures["vth"]) < 1.05


def test_vth_against_the_square_law(measured):
    # in strong inversion V_GS - V_T is near 2 I_D / g_m
    figures = measured[STRONG]
    overdrive = figures["vgs"] - figures["vth"]
    assert 0.7 < overdrive / (2 / figures["gm_over_id"]) < 1.4


def test_cgg_against_the_oxide(measured, pdk_root):
    # saturation puts cgg near 2/3 of Cox W L, plus the overlaps
    unit = hand.Unit(w=STRONG.w, l=STRONG.l, fingers=1, ratio=(1, 1))
    card, where = kit_models.combined_card(pdk_root, unit, hand.DEVICE)
    oxide = EPSILON_OX / kit_models.binned(card, "toxe", unit, where) * STRONG.w * STRONG.l * 1e-12
    assert 0.55 < measured[STRONG]["cgg"] / oxide < 1.0


def test_sigma_against_pelgrom(measured, pdk_root):
    unit = hand.Unit(w=WEAK.w, l=WEAK.l, fingers=1, ratio=(1, 1))
    source, = kit_models.combined_mismatch(pdk_root, unit, hand.DEVICE)
    assert source.vt == pytest.approx(12e-3 / math.sqrt(WEAK.w * WEAK.l))
    estimate = 100 * measured[WEAK]["gm_over_id"] * math.sqrt(2) * source.vt
    assert 0.7 < measured[WEAK]["sigma_pct"] / estimate < 1.4


def test_nfet_mismatch_constant(pdk_root):
    unit = hand.Unit(w=10.0, l=1.0, fingers=1, ratio=(1, 1))
    source, = kit_models.combined_mismatch(pdk_root, unit, "sky130_fd_pr__nfet_g5v0d10v5")
    assert source.vt == pytest.approx(8.2e-3 / math.sqrt(10.0))
