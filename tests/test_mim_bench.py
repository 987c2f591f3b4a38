import itertools
import os
import shutil
from pathlib import Path

import pytest

from benches import mim_hand as hand
from gaumira import kit_models
from gaumira.kit_models import KitDataError
from gaumira.params import load_cell
from tests.conftest import ROOT

FIXTURE = ROOT / "tests" / "fixtures" / "magic_mim_cc.spice"
COMBINED = "sky130A/libs.tech/combined/continuous"
MODELS = f"{COMBINED}/models_capacitors.spice"
NOMINAL = f"{COMBINED}/parameters_cap_nom.spice"
REFERENCE = f"sky130A/libs.ref/sky130_fd_pr/spice/{kit_models.MIM_DEVICE}.model.spice"
NGSPICE = ("sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice",
           "sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice",
           "sky130A/libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice")

# the hand calculation from the kit's figures of 2.0 fF/um2 and 0.19 fF/um, for the 6.9 by 6.9 um unit of mim_cc:
# 2.0 x 47.61 um2 + 0.19 x 27.6 um
HAND_FF = 95.22 + 5.244


@pytest.fixture(scope="module")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return root


def kit_copy(tmp_path, pdk_root, changes=None):
    """The files that the readers take, copied into a kit of their own, some of them changed."""
    for name in (MODELS, NOMINAL, REFERENCE) + NGSPICE:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(Path(pdk_root) / name, target)
    for name, (old, new) in (changes or {}).items():
        path = tmp_path / name
        if new is None:
            path.unlink()
            continue
        text = path.read_text()
        assert old in text, (name, old)
        path.write_text(text.replace(old, new))
    return tmp_path


# the kit's own files

def test_combined_coefficients(pdk_root):
    found = {corner: kit_models.combined(pdk_root, corner) for corner in kit_models.CAP_FILES}
    assert (found["tt"].area, found["tt"].bias, found["tt"].perimeter) == pytest.approx((2e-15, 0.15, 0))
    assert (found["ss"].area, found["ss"].bias) == pytest.approx((2.23e-15, 0.245))
    assert (found["ff"].area, found["ff"].bias) == pytest.approx((1.78e-15, 0.055))


def test_ngspice_set_coefficients(pdk_root):
    found = kit_models.ngspice_set(pdk_root)
    assert (found.area, found.perimeter, found.bias) == pytest.approx((2e-15, 0.19e-15, -0.025))


def test_worked_points():
    # 2 x 10.15 x 5.15 fF, and 2 x 9.975 x 4.975 + 0.19 x 2 x 14.95 fF
    assert kit_models.Coefficients(2e-15, 0.0, 0.15).farads(10, 5) == pytest.approx(104.545e-15)
    assert kit_models.Coefficients(2e-15, 0.19e-15, -0.025).farads(10, 5) == pytest.approx(104.93225e-15)


@pytest.mark.parametrize("w, l", [(0, 5), (5, -1)])
def test_a_unit_without_area_is_refused(w, l):
    with pytest.raises(ValueError, match="has no area"):
        kit_models.Coefficients(2e-15, 0.0, 0.15).farads(w, l)


# the unit of mim_cc three ways

def test_model_extraction_and_hand_agree_within_five_percent(pdk_root):
    params = load_cell(ROOT / "cells" / "mim_cc.toml")
    coefficients = kit_models.combined(pdk_root)
    extraction = hand.extracted(FIXTURE, "mim_cc", "T1")
    assert extraction.units == [(params.w, params.l)]
    figures = {
        "model": coefficients.farads(params.w, params.l) * 1e15,
        "ngspice set": kit_models.ngspice_set(pdk_root).farads(params.w, params.l) * 1e15,
        "extraction": hand.extracted_farads(extraction, coefficients) * 1e15,
        "hand": HAND_FF,
    }
    assert figures["model"] == pytest.approx(99.405, abs=0.001)
    assert figures["extraction"] == pytest.approx(102.745, abs=0.001)
    for (one, first), (other, second) in itertools.combinations(figures.items(), 2):
        assert abs(first / second - 1) <= 0.05, (one, first, other, second)


def test_the_wiring_is_counted_once_in_either_order(tmp_path):
    text = FIXTURE.read_text().replace("Cw0 BOT T1 3.34024e-15", "Cw0 BOT T1 3.34024e-15\nCw9 T1 BOT 1e-15")
    path = tmp_path / "mim_cc.spice"
    path.write_text(text)
    assert hand.extracted(path, "mim_cc", "T1").wiring == pytest.approx(4.34024e-15)


# missing and garbled inputs

@pytest.mark.parametrize("changes, message", [
    ({MODELS: ("", None)}, "cannot read"),
    ({MODELS: ("carea = {sw_cap_mim_ca*wc*lc*", "carea = {sw_cap_mim_ca*wc*wc*")}, "no longer has carea"),
    ({MODELS: (".subckt  sky130_fd_pr__cap_mim_m3_1", ".subckt  sky130_fd_pr__cap_mim_m3_9")},
     "no complete subcircuit"),
    ({NOMINAL: ("sw_cap_mim_ca = {2e-15+corner_factor*0.0}", "sw_cap_mim_ca = {2e-15*corner_factor}")},
     "is not nominal \\+ corner_factor"),
    ({NOMINAL: ("sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}", "sw_cap_mim_dx = {1.5e-07+corner_factor*0.0}")},
     "no parameter sw_cap_mim_dw"),
    ({NOMINAL: ("sw_cap_mim_ca = {2e-15+corner_factor*0.0}", "sw_cap_mim_ca = {two+corner_factor*0.0}")},
     "is not a number"),
])
def test_a_broken_combined_set_is_refused(changes, message, tmp_path, pdk_root):
    with pytest.raises(KitDataError, match=message):
        kit_models.combined(kit_copy(tmp_path, pdk_root, changes))


@pytest.mark.parametrize("changes, message", [
    ({NGSPICE[0]: ("cpmimc", "cpmimx")}, "no parameter cpmimc"),
    ({REFERENCE: ("cperim = 'cpmimc*((wc)+(lc))*2'", "cperim = 'cpmimc*((wc)+(lc))'")}, "no longer has cperim"),
    ({NGSPICE[2]: ("m3_dw = -0.025u", "m3_dw = -0.025q")}, "is not a number"),
])
def test_a_broken_ngspice_set_is_refused(changes, message, tmp_path, pdk_root):
    with pytest.raises(KitDataError, match=message):
        kit_models.ngspice_set(kit_copy(tmp_path, pdk_root, changes))


def test_an_unknown_corner_is_refused(pdk_root):
    with pytest.raises(KitDataError, match="no capacitor corner 'sf'"):
        kit_models.combined(pdk_root, "sf")


@pytest.mark.parametrize("old, new, message", [
    (".subckt mim_cc T1 BOT", ".subckt other T1 BOT", "no complete subcircuit mim_cc"),
    ("X5 T1 BOT", "X5 T1 T2", "bottom plate on T2"),
    ("X5 T1 BOT", "X5 BOT BOT", "no sky130_fd_pr__cap_mim_m3_1 on T1"),
    ("X5 T1 BOT", "X5 T1", "cannot read"),
    ("l=6.9 w=6.9\nX6", "l=6.9 w=wide\nX6", "is not a number"),
])
def test_a_garbled_extraction_is_refused(old, new, message, tmp_path):
    text = FIXTURE.read_text()
    assert old in text
    path = tmp_path / "mim_cc.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(KitDataError, match=message):
        hand.extracted(path, "mim_cc", "T1")


def test_a_missing_extraction_is_refused(tmp_path):
    with pytest.raises(KitDataError, match="cannot read"):
        hand.extracted(tmp_path / "absent.spice", "mim_cc", "T1")


# ngspice's second opinion

ONE_UNIT = """* one unit
.subckt unit T1 BOT
X0 T1 BOT sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
.ends unit
"""


def test_ngspice_gives_the_model_figure(tmp_path, pdk_root):
    path = tmp_path / "unit.spice"
    path.write_text(ONE_UNIT)
    farads = hand.simulated(pdk_root, path, "unit", "T1", hand.subckt_ports(path, "unit"))
    assert farads == pytest.approx(kit_models.combined(pdk_root).farads(6.9, 6.9), rel=1e-4)


def test_a_deck_that_ngspice_cannot_run_fails(tmp_path):
    path = tmp_path / "unit.spice"
    path.write_text(ONE_UNIT)
    with pytest.raises(KitDataError, match="ngspice failed"):
        hand.simulated(tmp_path / "nokit", path, "unit", "T1", ["T1", "BOT"])
