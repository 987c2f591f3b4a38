import math
import os
import re
import tomllib

import pytest

from benches import diffpair_hand as hand
from benches import mirror_hand
from gaumira import kit_models
from tests.conftest import ROOT

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

GLOBAL = """\
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = {matching} ;  5V Nmos VT
"""

FET = """\
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = 0
Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model l = {{l}} w = {{w}} nf = {{nf}}
+ delvto = {{swx_vth*(0.10*8/l+0.90)+sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}}
.model nhv_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 3E-6
+ wmax = 5E-6 binunit = 2 mobmod = 0 toxe = 1.2E-8
+ ua = 1E-9 ub = 0 uc = {uc} ud = 0
.ends sky130_fd_pr__nfet_g5v0d10v5
"""


def write_kit(root, matching="8.0e-03", uc="1E-10"):
    continuous = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    continuous.mkdir(parents=True)
    (continuous / "models_global.spice").write_text(GLOBAL.format(matching=matching))
    (continuous / "models_fet.spice").write_text(FET.format(uc=uc))
    return root


def write_cell(folder, **changes):
    fields = {"primitive": "diffpair", "device": "nfet_g5v0d10v5", "w": 4.0, "l": 1.0, "fingers": 2,
              "ratio": [2, 2], "pattern": "abba", "dummies": 1, "ring": "ptap"} | changes
    path = folder / "cell.toml"
    path.write_text("\n".join(f"{key} = {value!r}".replace("'", '"') for key, value in fields.items()
                              if value is not None) + "\n")
    return path


PAIR_N = hand.Pair(NFET, mirror_hand.Unit(w=4.0, l=1.0, fingers=2, ratio=(2, 2)))
PAIR_P = hand.Pair(PFET, mirror_hand.Unit(w=3.0, l=1.0, fingers=2, ratio=(3, 3)))


# the estimate on points with closed-form answers

def test_threshold_only_offset():
    # 8 mV um over 4 um2 is 4 mV a finger, 2 mV for 4 fingers, sqrt(2) for the pair
    sources = [kit_models.Source("delvto", 4e-3, 0.0)]
    assert hand.offset_sigma_mv(sources, 10.0, -1.0, 10.0, 4) == pytest.approx(2 * math.sqrt(2))


def test_mobility_raises_the_offset():
    sources = [kit_models.Source("delvto", 4e-3, 0.0)]
    assert hand.offset_sigma_mv(sources, 11.0, -1.0, 10.0, 4) == pytest.approx(1.1 * 2 * math.sqrt(2))


def test_oxide_term_is_referred_to_the_gate():
    # a relative oxide shift of 1e-3 moves ln I by 1e-3, which 10 /V refers to 0.1 mV a finger
    sources = [kit_models.Source("toxe", 0.0, 1e-3)]
    assert hand.offset_sigma_mv(sources, 10.0, -1.0, 10.0, 1) == pytest.approx(0.1 * math.sqrt(2))


def test_body_bias_enters_through_uc():
    # ua + uc V_BS = 1e-9 - 1e-10, the field (0.5 + 2) V / 1e-8 m = 2.5e8 V/m, so D = 1.225
    card = {"mobmod": "0", "binunit": "2", "toxe": "1e-8", "ua": "1e-9", "ub": "0", "uc": "1e-10"}
    bias = mirror_hand.Bias(gm_over_id=10.0, overdrive=0.5, vth=1.0, vbs=-1.0)
    vt_gain, _ = mirror_hand.sensitivities(card, bias, PAIR_N.unit, "card")
    assert vt_gain == pytest.approx(10.0 + 2 * 0.9e-9 / (1e-8 * 1.225))


def test_zero_body_bias_needs_no_uc():
    card = {"mobmod": "0", "toxe": "1e-8", "ua": "0", "ub": "0"}
    bias = mirror_hand.Bias(gm_over_id=10.0, overdrive=0.5, vth=1.0)
    assert mirror_hand.sensitivities(card, bias, PAIR_N.unit, "card") == pytest.approx((10.0, -1.0))


def test_body_bias_without_uc_fails():
    card = {"mobmod": "0", "toxe": "1e-8", "ua": "0", "ub": "0"}
    bias = mirror_hand.Bias(gm_over_id=10.0, overdrive=0.5, vth=1.0, vbs=-1.0)
    with pytest.raises(kit_models.KitDataError, match="uc"):
        mirror_hand.sensitivities(card, bias, PAIR_N.unit, "card")


def test_coulomb_scattering_fails():
    card = {"mobmod": "0", "toxe": "1e-8", "ua": "0", "ub": "0", "ud": "1e14"}
    with pytest.raises(kit_models.KitDataError, match="ud is not 0"):
        mirror_hand.sensitivities(card, mirror_hand.Bias(10.0, 0.5, 1.0), PAIR_N.unit, "card")


# limits

@pytest.mark.parametrize("current", [0.9901 * 2.5e-6, 1.0099 * 2.5e-6, -1.0099 * 2.5e-6])
def test_current_within_tolerance(current):
    hand.check_current(current, PAIR_N.side_fingers, hand.SIDE_CURRENT)


@pytest.mark.parametrize("current", [0.9899 * 2.5e-6, 1.0101 * 2.5e-6])
def test_current_past_tolerance(current):
    with pytest.raises(ValueError, match="not the bench's"):
        hand.check_current(current, PAIR_N.side_fingers, hand.SIDE_CURRENT)


def test_bias_of_either_type():
    nfet = hand.bias_from({"vs": 1.2575, "gm": 3.99e-5, "id": 2.5e-6, "vth": 1.18}, PAIR_N)
    assert (nfet.overdrive, nfet.vbs) == pytest.approx((2.5 - 1.2575 - 1.18, -1.2575))
    pfet = hand.bias_from({"vs": 3.9056, "gm": 1.98e-5, "id": -1.0 / 6 * 1e-5, "vth": -1.261}, PAIR_P)
    assert (pfet.overdrive, pfet.vth, pfet.vbs) == pytest.approx((3.9056 - 2.5 - 1.261, 1.261, 3.9056 - 5.0))
    assert pfet.gm_over_id == pytest.approx(11.88)


def test_gate_just_above_threshold():
    hand.bias_from({"vs": 1.0, "gm": 1e-4, "id": 2.5e-6, "vth": 1.499}, PAIR_N)


@pytest.mark.parametrize("vth", [1.5, 1.501])
def test_gate_at_or_below_threshold(vth):
    with pytest.raises(ValueError, match="Vgsteff"):
        hand.bias_from({"vs": 1.0, "gm": 1e-4, "id": 2.5e-6, "vth": vth}, PAIR_N)


# cell files

def test_cell_files_of_the_bench():
    assert hand.read_pair(ROOT / "cells" / "diffpair_n2x2_abba.toml") == PAIR_N
    assert hand.read_pair(ROOT / "cells" / "diffpair_p3x3_abba.toml") == PAIR_P
    assert (PAIR_N.nfet, PAIR_N.side_fingers, PAIR_P.nfet, PAIR_P.side_fingers) == (True, 4, False, 6)


@pytest.mark.parametrize("changes, message", [
    ({"ratio": [2, 3]}, "two equal counts"),
    ({"ratio": [2]}, "two equal counts"),
    ({"ratio": [0, 0]}, "two equal counts"),
    ({"primitive": "mirror"}, "not diffpair"),
    ({"device": "nfet_01v8"}, "not one of"),
    ({"w": None}, "missing"),
    ({"fingers": "two"}, "not a number"),
])
def test_refused_cells(tmp_path, changes, message):
    with pytest.raises(kit_models.KitDataError, match=message):
        hand.read_pair(write_cell(tmp_path, **changes))


def test_garbled_cell_file(tmp_path):
    path = tmp_path / "cell.toml"
    path.write_text('primitive = "diffpair\n')
    with pytest.raises(kit_models.KitDataError):
        hand.read_pair(path)


# kit files

def test_nfet_constant_and_bin(tmp_path):
    kit = write_kit(tmp_path)
    sources = kit_models.combined_mismatch(kit, PAIR_N.unit, NFET)
    assert sources == [kit_models.Source("delvto", pytest.approx(4e-3), 0.0)]
    card, where = kit_models.combined_card(kit, PAIR_N.unit, NFET)
    assert card["toxe"] == "1.2E-8" and where.endswith("nhv_model.1")


def test_nfet_garbled_constant(tmp_path):
    with pytest.raises(kit_models.KitDataError, match="not a number"):
        kit_models.combined_mismatch(write_kit(tmp_path, matching="8.2e-3e"), PAIR_N.unit, NFET)


def test_device_missing_from_the_kit(tmp_path):
    with pytest.raises(kit_models.KitDataError, match="no complete subcircuit"):
        kit_models.combined_mismatch(write_kit(tmp_path), PAIR_P.unit, PFET)


def test_subcircuit_without_its_m_line(tmp_path):
    kit = write_kit(tmp_path)
    path = kit / "sky130A/libs.tech/combined/continuous/models_fet.spice"
    path.write_text(path.read_text().replace("Msky130_fd_pr__nfet_g5v0d10v5", "Xsky130_fd_pr__nfet_g5v0d10v5"))
    with pytest.raises(kit_models.KitDataError, match="no M line"):
        kit_models.combined_card(kit, PAIR_N.unit, NFET)


def test_missing_fet_file(tmp_path):
    kit = write_kit(tmp_path)
    (kit / "sky130A/libs.tech/combined/continuous/models_fet.spice").unlink()
    with pytest.raises(kit_models.KitDataError, match="cannot read"):
        kit_models.combined_card(kit, PAIR_N.unit, NFET)


def test_garbled_uc(tmp_path):
    card, where = kit_models.combined_card(write_kit(tmp_path, uc="1E-10x"), PAIR_N.unit, NFET)
    bias = mirror_hand.Bias(gm_over_id=15.0, overdrive=0.06, vth=1.18, vbs=-1.26)
    with pytest.raises(kit_models.KitDataError, match="uc"):
        mirror_hand.sensitivities(card, bias, PAIR_N.unit, where)


# operating point

LOG = f"""\
v(s) = 1.257525e+00
@m.x0.m{NFET}[gm] = 3.993850e-05
@m.x0.m{NFET}[id] = 2.500004e-06
@m.x0.m{NFET}[vth] = 1.180302e+00
"""


def test_operating_point_log():
    point = hand.parse_op(LOG, NFET, ("v(s)", "vs"))
    assert point == pytest.approx({"vs": 1.257525, "gm": 3.99385e-05, "id": 2.500004e-06, "vth": 1.180302})


def test_operating_point_log_missing_a_value():
    with pytest.raises(kit_models.KitDataError, match="has no vs"):
        hand.parse_op("\n".join(line for line in LOG.splitlines() if not line.startswith("v(s)")), NFET, ("v(s)", "vs"))


def test_operating_point_log_of_the_other_device():
    with pytest.raises(kit_models.KitDataError, match="has no gm, id, vth"):
        hand.parse_op(LOG, PFET, ("v(s)", "vs"))


def test_operating_point_log_with_nan():
    with pytest.raises(kit_models.KitDataError, match="not finite"):
        hand.parse_op(LOG.replace("3.993850e-05", "nan"), NFET, ("v(s)", "vs"))


def test_op_deck_fails_without_the_kit(tmp_path):
    with pytest.raises(kit_models.KitDataError, match="cannot read"):
        hand.op_deck(tmp_path, PAIR_N)


def test_op_deck_biases_one_side_as_the_bench_does(tmp_path):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("")
    nfet, pfet = hand.op_deck(tmp_path, PAIR_N), hand.op_deck(tmp_path, PAIR_P)
    assert len(re.findall(rf"^x\d+ cm cm s 0 {NFET} w=4.0 l=1.0 nf=1$", nfet, re.M)) == 4
    assert len(re.findall(rf"^x\d+ cm cm s vdd {PFET} w=3.0 l=1.0 nf=1$", pfet, re.M)) == 6
    assert "itail s 0 1e-05" in nfet and "itail vdd s 1e-05" in pfet


def test_bench_has_the_hand_calculation_bias():
    deck = (ROOT / "benches" / "diffpair.sp").read_text()
    assert deck.splitlines()[0].startswith("diffpair")
    assert re.search(r"^set num_threads=1$", deck, re.M)
    assert re.search(rf"^vcm cm 0 {hand.COMMON_MODE}$", deck, re.M)
    for tail in ("itail_n sn 0", "itail_p vdd sp"):
        current = re.search(rf"^{tail} (\S+)u$", deck, re.M)
        assert current and float(current[1]) * 1e-6 == pytest.approx(2 * hand.SIDE_CURRENT)


# kit and rows on this machine

def kit_constant(kit, device):
    global_file, _ = kit_models.combined_files(kit)
    name = f"sw_mm_vth0_{device}"
    return kit_models.number(kit_models.parameters(kit_models.read_text(global_file))[name], name, global_file)


def test_kit_on_this_machine():
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT must name the kit"
    assert kit_constant(kit, NFET) == pytest.approx(8.2e-3)
    sources = kit_models.combined_mismatch(kit, PAIR_N.unit, NFET)
    assert sources == [kit_models.Source("delvto", pytest.approx(8.2e-3 / 2), 0.0)]
    _, where = kit_models.combined_card(kit, PAIR_N.unit, NFET)
    assert "nhv_model" in where


@pytest.mark.parametrize("row, cell", [("diffpair_offset_sigma_n", "diffpair_n2x2_abba"),
                                       ("diffpair_offset_sigma_p", "diffpair_p3x3_abba")])
def test_row_limits_follow_from_the_kit(row, cell):
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT must name the kit"
    pair = hand.read_pair(ROOT / "cells" / f"{cell}.toml")
    area = pair.unit.w * pair.unit.l * pair.side_fingers
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    spec = next(spec for spec in config["spec"] if spec["name"] == row)
    expected = 1e3 * math.sqrt(2) * kit_constant(kit, pair.device) / math.sqrt(area)
    assert spec["max"] == pytest.approx(expected, abs=0.005)
    assert spec["cell"] == cell and spec["figure"] == f"diffpair.offset_{'n' if pair.nfet else 'p'}_mv"
    assert spec["samples"] == 40 and spec["corners"] == ["tt"] and spec["stretch"] and spec["statistic"] == "sigma"
