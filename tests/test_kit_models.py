import os
import shutil
from pathlib import Path

import pytest

from gaumira import kit_models
from gaumira.kit_models import KitDataError
from tests.conftest import loaded_packages

COMBINED = "sky130A/libs.tech/combined/continuous"
CAPACITORS = f"{COMBINED}/models_capacitors.spice"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


@pytest.fixture(scope="module")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return root


def capacitor_kit(tmp_path, pdk_root, corner="tt", old=None, new=None):
    """The combined set's capacitor files of one corner, copied, with one line of its parameter file changed."""
    values = f"{COMBINED}/parameters_cap_{kit_models.CAP_FILES[corner]}.spice"
    for name in (CAPACITORS, values):
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(Path(pdk_root) / name, target)
    if old is not None:
        path = tmp_path / values
        text = path.read_text()
        assert old in text, old
        path.write_text(text.replace(old, new))
    return tmp_path


# spice text

def test_statements_join_continuations_and_drop_comments():
    text = "* title\n.param a = 1 ; tail\n+ b = 2\n\n  * indented comment\n.param c = 3\n"
    assert kit_models.statements(text) == [".param a = 1  b = 2", ".param c = 3"]


def test_parameters_keep_braces_and_quotes_whole():
    text = ".param a = {1e-15 + corner_factor * 0.0} b = 'w*2'\n+ c = -0.025u\n"
    assert kit_models.parameters(text) == {"a": "{1e-15 + corner_factor * 0.0}", "b": "'w*2'", "c": "-0.025u"}


def test_the_monte_carlo_tail_after_the_braces_is_left_out():
    text = ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n"
    assert kit_models.parameters(text) == {"sw_cap_mim_ca": "{2e-15+corner_factor*0.0}"}


def test_nominal_of_a_mismatch_expression():
    value = "{-1.0+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(slope/sqrt(l*w*mult))}"
    assert kit_models.nominal(value, "vth0", "card") == -1.0
    assert kit_models.nominal("1E-8", "toxe", "card") == 1e-8


def test_subcircuit_body():
    text = ".subckt cell a b\nr1 a b 1k\n.ends cell\n.subckt other a\n.ends\n"
    assert kit_models.subckt(text, "CELL", "deck") == ["r1 a b 1k"]


def test_included_file_is_found_next_to_its_parent(tmp_path):
    text = '.include "../spice/device__tt.corner.spice"\n'
    assert kit_models.included(text, "device__tt.corner.spice", tmp_path / "corners", "tt.spice") == \
        (tmp_path / "spice" / "device__tt.corner.spice").resolve()


def test_slope_of_a_card():
    card = {"vth0": "{-1.0+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(" + PFET + "__vth0_slope1/sqrt(l*w*mult))}"}
    assert kit_models.slope_of(card, "vth0", PFET, "card") == f"{PFET}__vth0_slope1"


# missing and garbled inputs

def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(KitDataError, match="cannot read"):
        kit_models.read_text(tmp_path / "absent.spice")


def test_a_missing_kit_is_refused(tmp_path):
    with pytest.raises(KitDataError, match="cannot read"):
        kit_models.combined(tmp_path)


@pytest.mark.parametrize("value, message", [("1.2e-2x", "not a number"), ("nan", "not finite"), (None, "not a number")])
def test_a_garbled_number_is_refused(value, message):
    with pytest.raises(KitDataError, match=message):
        kit_models.number(value, "a", "deck")


def test_a_garbled_parameter_line_is_refused():
    found = kit_models.parameters(".param a = 1.2e-2x b = 3\n")
    with pytest.raises(KitDataError, match="a = '1.2e-2x' is not a number"):
        kit_models.number(found["a"], "a", "deck")


@pytest.mark.parametrize("new, message", [
    (".param sw_cap_mim_ca = {2e-15+corner_factor*0.0", "no parameter sw_cap_mim_ca"),
    (".param sw_cap_mim_ca =", "'\\+' is not nominal \\+ corner_factor"),
    (".param sw_cap_mim_ca = {2e-15+corner_factor*0.0x}", "is not a number"),
    (".param sw_cap_mim_ca = {2e-15-corner_factor*0.0}", "is not nominal \\+ corner_factor"),
])
def test_a_garbled_capacitor_parameter_line_is_refused(new, message, tmp_path, pdk_root):
    kit = capacitor_kit(tmp_path, pdk_root, old=".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}", new=new)
    with pytest.raises(KitDataError, match=message):
        kit_models.combined(kit)


def test_an_unfinished_subcircuit_is_refused():
    with pytest.raises(KitDataError, match="no complete subcircuit cell"):
        kit_models.subckt(".subckt cell a b\nr1 a b 1k\n", "cell", "deck")


def test_a_missing_include_is_refused(tmp_path):
    with pytest.raises(KitDataError, match="no .include of device__tt.corner.spice"):
        kit_models.included('.include "other__tt.corner.spice"\n', "device__tt.corner.spice", tmp_path, "tt.spice")


def test_a_card_without_bins_is_refused():
    with pytest.raises(KitDataError, match="no model bins named phv_model"):
        kit_models.model_bins([".model nhv_model.1 nmos level = 54"], "phv_model", "deck")


@pytest.mark.parametrize("card, message", [({}, "no vth0"), ({"vth0": "-1.0"}, "no slope")])
def test_a_card_without_its_slope_is_refused(card, message):
    with pytest.raises(KitDataError, match=message):
        kit_models.slope_of(card, "vth0", PFET, "card")


# the mim unit on this machine's kit

@pytest.mark.parametrize("corner, area_ff, bias", [("tt", 2.00, 0.15), ("ss", 2.23, 0.245), ("ff", 1.78, 0.055)])
def test_mim_unit_of_five_by_five_by_hand(corner, area_ff, bias, pdk_root):
    coefficients = kit_models.combined(pdk_root, corner)
    assert coefficients.farads(5.0, 5.0) * 1e15 == pytest.approx(area_ff * (5.0 + bias) ** 2)


def test_mim_corner_files_are_read_apart(tmp_path, pdk_root):
    kit = capacitor_kit(tmp_path, pdk_root, "ss")
    assert kit_models.combined(kit, "ss").area == pytest.approx(2.23e-15)
    with pytest.raises(KitDataError, match="cannot read"):
        kit_models.combined(kit, "tt")


def test_readers_load_neither_layout_nor_hdl21_nor_scripts():
    assert not loaded_packages("gaumira.kit_models") & {"klayout", "hdl21", "sky130_hdl21", "benches", "blocks"}
