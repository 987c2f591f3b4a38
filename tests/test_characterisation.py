import math
import os
import re
import shutil

import pytest

from benches import mirror_hand as hand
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

def test_lookup_returns_the_point():
    figures = table.load(CASES / "table_partial.toml").lookup("nfet_g5v0d10v5", 10.0, 1.0, 10e-6, 2.5, "ss_cold")
    assert figures["vgs"] == 1.02
    assert figures["isub"] == 1.1e-11


def test_reader_refuses_a_missing_file():
    with pytest.raises(table.TableError, match="cannot read"):
        table.load(CASES / "absent.toml")


def test_reader_refuses_a_garbled_file():
    with pytest.raises(table.TableError, match="table_garbled.toml"):
        table.load(CASES / "table_garbled.toml")


def test_reader_refuses_a_missing_figure():
    with pytest.raises(table.TableError, match="no figure gsub"):
        table.load(CASES / "table_missing_figure.toml")


def test_reader_refuses_a_figure_that_is_text():
    with pytest.raises(table.TableError, match="gm = '3.06e-05' is not a finite number"):
        table.load(CASES / "table_text_figure.toml")


def test_lookup_refuses_a_missing_point():
    with pytest.raises(table.TableError, match="no point nfet_g5v0d10v5 w = 10 l = 2"):
        table.load(CASES / "table_partial.toml").lookup("nfet_g5v0d10v5", 10.0, 2.0, 10e-6, 2.5, "tt")


def test_lookup_refuses_a_missing_corner():
    with pytest.raises(table.TableError, match="no corner 'ff_hot'"):
        table.load(CASES / "table_partial.toml").lookup("pfet_g5v0d10v5", 20.0, 12.0, 10e-6, 2.5, "ff_hot")


def test_pfet_points_carry_no_substrate_current():
    figures = table.load(CASES / "table_partial.toml").lookup("pfet_g5v0d10v5", 20.0, 12.0, 10e-6, 2.5, "tt")
    with pytest.raises(table.TableError, match="no figure 'isub'"):
        figures["isub"]


@pytest.mark.parametrize("scale, found", [(1 + 0.9e-9, True), (1 - 0.9e-9, True), (1 + 1.1e-9, False),
                                          (1 - 1.1e-9, False)])
def test_key_tolerance(scale, found):
    loaded = table.load(CASES / "table_partial.toml")
    if found:
        loaded.lookup("pfet_g5v0d10v5", 20.0, 12.0, 10e-6 * scale, 2.5, "tt")
    else:
        with pytest.raises(table.TableError, match="no point"):
            loaded.lookup("pfet_g5v0d10v5", 20.0, 12.0, 10e-6 * scale, 2.5, "tt")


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


# reading the ngspice log

POINT = generator.Point("nfet_g5v0d10v5", 10.0, 1.0, 10e-6, 2.5)


def log_values(current=10e-6):
    values = {"p0_vgs": 0.9, "p0_id": current, "p0_vth": 0.8, "p0_gm": 1.3e-4, "p0_gds": 2.8e-7,
              "p0_cgg": 1.9e-14, "p0_isub": 2e-11, "p0_isub_up": 2.3e-11, "p0_isub_down": 1.9e-11,
              "p0_gatepair": 0.9}
    for pair in range(generator.PAIRS):
        values[f"p0_a{pair}"] = 10e-6 * (1 + 0.01 * math.sin(pair + 1))
        values[f"p0_b{pair}"] = 10e-6 * (1 + 0.01 * math.cos(pair + 1))
    return values


def test_figures_from_the_log():
    figures = generator.figures(log_values(), 0, POINT)
    assert figures["gm_over_id"] == pytest.approx(13.0)
    assert figures["gsub"] == pytest.approx(2e-10)
    assert list(figures) == list(generator.FIGURES)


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
    with pytest.raises(generator.CharacteriseError, match="corner 'tt_hot'"):
        generator.run_corner([POINT], "tt_hot", pdk_root)


# the committed table

def test_committed_table_holds_every_point():
    assert TABLE.read_text().startswith("# generated by blocks/stimulator/characterise.py from char_points.toml")
    loaded = table.load(TABLE)
    points = generator.read_points(POINTS)
    assert len(loaded) == len(points)
    for point in points:
        for corner in generator.CORNERS:
            figures = loaded.lookup(*point.key, corner)
            assert set(figures) == set(generator.FIGURES if point.nfet else generator.PFET_FIGURES)


# second opinions at tt

WEAK = generator.Point("pfet_g5v0d10v5", 20.0, 12.0, 0.32e-6, 2.5)
SUBSTRATE = generator.Point("nfet_g5v0d10v5", 10.0, 1.0, 10e-6, 4.3)
STRONG = generator.Point("pfet_g5v0d10v5", 4.0, 16.0, 10e-6, 2.5)
CHECKED = (WEAK, SUBSTRATE, STRONG)
GATE_STEP = 1e-3
DRAIN_STEP = 1e-3
SUB_STEP = 2e-3


@pytest.fixture(scope="module")
def measured(pdk_root):
    return dict(zip(CHECKED, generator.run_corner(list(CHECKED), "tt", pdk_root)))


def biases(point, figures):
    """Name, V_GS and |V_DS| of each instance of the direct run."""
    vgs, vds = figures["vgs"], point.vds
    found = [("centre", vgs, vds), ("gate_up", vgs + GATE_STEP / 2, vds), ("gate_down", vgs - GATE_STEP / 2, vds),
             ("drain_up", vgs, vds + DRAIN_STEP / 2), ("drain_down", vgs, vds - DRAIN_STEP / 2)]
    if point.nfet:
        found += [("body_up", vgs, vds + SUB_STEP / 2), ("body_down", vgs, vds - SUB_STEP / 2)]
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
        for name, vgs, vds in biases(point, measured[point]):
            node = f"{name}{index}"
            lines += [f"vg{node} g{node} 0 {point.sign * vgs!r}", f"vd{node} d{node} 0 {point.sign * vds!r}",
                      f"vb{node} b{node} 0 0",
                      f"x{node} d{node} g{node} 0 b{node} {device} {generator.geometry(point)}"]
            control += [f"let p{index}_{name} = abs(i(vd{node}))", f"print p{index}_{name}"]
            if point.nfet:
                control += [f"let p{index}_{name}_body = i(vb{node})", f"print p{index}_{name}_body"]
        if point.nfet:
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


def test_vth_against_the_square_law(measured):
    # in strong inversion V_GS - V_T is near 2 I_D / g_m
    figures = measured[STRONG]
    overdrive = figures["vgs"] - figures["vth"]
    assert 0.7 < overdrive / (2 / figures["gm_over_id"]) < 1.4


def test_cgg_against_the_oxide(measured, pdk_root):
    # saturation puts cgg near 2/3 of Cox W L, plus the overlaps
    unit = hand.Unit(w=STRONG.w, l=STRONG.l, fingers=1, ratio=(1, 1))
    card, where = hand.combined_card(pdk_root, unit)
    oxide = EPSILON_OX / hand.binned(card, "toxe", unit, where) * STRONG.w * STRONG.l * 1e-12
    assert 0.55 < measured[STRONG]["cgg"] / oxide < 1.0


def test_sigma_against_pelgrom(measured, pdk_root):
    unit = hand.Unit(w=WEAK.w, l=WEAK.l, fingers=1, ratio=(1, 1))
    source, = hand.combined_mismatch(pdk_root, unit)
    assert source.vt == pytest.approx(12e-3 / math.sqrt(WEAK.w * WEAK.l))
    estimate = 100 * measured[WEAK]["gm_over_id"] * math.sqrt(2) * source.vt
    assert 0.7 < measured[WEAK]["sigma_pct"] / estimate < 1.4


def test_nfet_mismatch_constant(pdk_root):
    unit = hand.Unit(w=10.0, l=1.0, fingers=1, ratio=(1, 1))
    source, = hand.combined_mismatch(pdk_root, unit, device="sky130_fd_pr__nfet_g5v0d10v5")
    assert source.vt == pytest.approx(8.2e-3 / math.sqrt(10.0))
