import math
import os
import tomllib
from pathlib import Path

import pytest

from benches import mirror_hand as hand
from gaumira import kit_models
from tests.conftest import ROOT

DEVICE = hand.DEVICE

GLOBAL = """\
.param
+ sw_mm_tox_hv = {{5.800e-03*sw_tox_hv_nom}} ;  116A gate oxide
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = {matching} ;  5V Pmos VT
"""

FET = """\
.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_g5v0d10v5  d g s b phv_model l = {{l}} w = {{w}} nf = {{nf}}
* + deltox = sw_mm_tox_hv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ {mismatch}
.model phv_model.1 pmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 7E-6
+ wmax = 1.5E-5 binunit = 2 mobmod = 0 toxe = 1E-8
+ ua = 0 ub = 0 k1 = 0.5
.model phv_model.2 pmos
+ level = 54 lmin = 2.02E-5 lmax = 1E-4 wmin = 7E-6
+ wmax = 1.5E-5 binunit = 2 mobmod = 0 toxe = 2E-8
+ ua = 0 ub = 0
.ends sky130_fd_pr__pfet_g5v0d10v5
"""

DELVTO = ("delvto = {0.0+sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH"
          "*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}")

CORNER = """\
.include "../../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_pfet_g5v0d10v5__tt.corner.spice"
.include "../../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_g5v0d10v5__tt.corner.spice"
.include "../../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_g5v0d10v5__mismatch.corner.spice"
"""

SLOPES = """\
.param sky130_fd_pr__pfet_g5v0d10v5__toxe_slope= {toxe}
.param sky130_fd_pr__pfet_g5v0d10v5__vth0_slope=0.01  ; All devices
"""

PM3 = """\
.subckt  sky130_fd_pr__pfet_g5v0d10v5 d g s b
.model sky130_fd_pr__pfet_g5v0d10v5__model.0 pmos
* DC IV MOS Parameters
+ lmin = 8e-06 lmax = 2.0e-05 wmin = 1.0e-05 wmax = 1.5e-5
+ binunit = 2.0 mobmod = 0.0
+ toxe = {{1e-08+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(1e-08*(sky130_fd_pr__pfet_g5v0d10v5__toxe_slope/sqrt(l*w*mult)))}}
+ ndep = {ndep}
+ vth0 = {{-1.0+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__pfet_g5v0d10v5__vth0_slope/sqrt(l*w*mult))}}
+ k1 = 0.5 lk1 = 1e-6
+ ua = 0 ub = 0
.ends sky130_fd_pr__pfet_g5v0d10v5
"""


def write_kit(root, matching="1.0e-02", mismatch=DELVTO, toxe="0.01", ndep="1.45e10"):
    continuous = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    continuous.mkdir(parents=True)
    (continuous / "models_global.spice").write_text(GLOBAL.format(matching=matching))
    (continuous / "models_fet.spice").write_text(FET.format(mismatch=mismatch))
    corners = root / "sky130A" / "libs.tech" / "ngspice" / "corners"
    corners.mkdir(parents=True)
    (corners / "tt.spice").write_text(CORNER)
    spice = root / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    spice.mkdir(parents=True)
    (spice / f"{DEVICE}__tt.corner.spice").write_text(f'.include "{DEVICE}__tt.pm3.spice"\n')
    (spice / f"{DEVICE}__mismatch.corner.spice").write_text(SLOPES.format(toxe=toxe))
    (spice / f"{DEVICE}__tt.pm3.spice").write_text(PM3.format(ndep=ndep))
    return root


UNIT = hand.Unit(w=10.0, l=10.0, fingers=1, ratio=(1, 1))
BIAS = hand.Bias(gm_over_id=5.0, overdrive=0.5, vth=1.0)


# the estimate on points with closed-form answers

def test_threshold_only_pair():
    # 10 mV um over 100 um2 is 1 mV a finger, 5 /V makes 0.5 % a device, sqrt(2) for the pair
    sources = [kit_models.Source("delvto", 1e-3, 0.0)]
    assert hand.ratio_sigma_pct(sources, 5.0, -1.0, UNIT) == pytest.approx(0.5 * math.sqrt(2))


def test_beta_only_one_to_three():
    unit = hand.Unit(w=10.0, l=10.0, fingers=1, ratio=(1, 3))
    sources = [kit_models.Source("toxe", 0.0, 1e-3)]
    assert hand.ratio_sigma_pct(sources, 5.0, -1.0, unit) == pytest.approx(0.1 * math.sqrt(1 + 1 / 3))


def test_correlated_oxide_terms_add():
    # one toxe draw of 1e-3 moves |V_T| by 0.2 mV: 5 * 0.2e-3 + 1e-3 = 0.2 % a device
    sources = [kit_models.Source("toxe", 0.2e-3, 1e-3)]
    assert hand.ratio_sigma_pct(sources, 5.0, -1.0, UNIT) == pytest.approx(0.2 * math.sqrt(2))


def test_fingers_average_their_draws():
    unit = hand.Unit(w=10.0, l=10.0, fingers=2, ratio=(1, 20))
    sources = [kit_models.Source("delvto", 1e-3, 0.0)]
    assert hand.unit_sigmas(sources, -1.0, unit)[0] == pytest.approx(1e-3 / math.sqrt(2))
    assert hand.ratio_sigma_pct(sources, 4.0, -1.0, unit) == pytest.approx(0.4 * math.sqrt(1 / 2 + 1 / 40))


def test_sensitivities_by_hand():
    # ua = 1e-9 m/V, toxe = 1e-8 m and (0.5 + 2) V give a field of 2.5e8 V/m and a degradation of 1.25
    card = {"mobmod": "0", "binunit": "2", "toxe": "1e-8", "ua": "1e-9", "ub": "0"}
    vt_gain, beta_per_oxide = hand.sensitivities(card, BIAS, UNIT, "card")
    per_volt = 1e-9 / (1e-8 * 1.25)
    assert vt_gain == pytest.approx(5.0 + 2 * per_volt)
    assert beta_per_oxide == pytest.approx(per_volt * 2.5 - 1)


def test_no_degradation_leaves_gm_over_id():
    card = {"mobmod": "0", "toxe": "1e-8", "ua": "0", "ub": "0"}
    assert hand.sensitivities(card, BIAS, UNIT, "card") == pytest.approx((5.0, -1.0))


def test_other_mobility_model_fails():
    card = {"mobmod": "1", "toxe": "1e-8", "ua": "0", "ub": "0"}
    with pytest.raises(kit_models.KitDataError, match="mobmod"):
        hand.sensitivities(card, BIAS, UNIT, "card")


def test_binning_terms():
    card = {"binunit": "2", "k1": "0.5", "lk1": "1e-6", "wk1": "2e-6", "pk1": "1e-12"}
    assert kit_models.binned(card, "k1", UNIT, "card") == pytest.approx(0.5 + 0.1 + 0.2 + 0.01)
    card["binunit"] = "1"
    assert kit_models.binned(card, "k1", UNIT, "card") == pytest.approx(0.5 + 1e-7 + 2e-7 + 1e-14)


# limits

def test_strong_inversion_limit():
    hand.check_strong_inversion(7.0)
    with pytest.raises(ValueError, match="strong inversion"):
        hand.check_strong_inversion(7.01)
    with pytest.raises(ValueError):
        hand.check_strong_inversion(0.0)


@pytest.mark.parametrize("current", [0.9901 * 5e-6, 1.0099 * 5e-6, -1.0099 * 5e-6])
def test_current_within_tolerance(current):
    hand.check_current(current, hand.Unit(10, 12, 2, (1, 20)).fingers)


@pytest.mark.parametrize("current", [0.9899 * 5e-6, 1.0101 * 5e-6])
def test_current_past_tolerance(current):
    with pytest.raises(ValueError, match="not the bench's"):
        hand.check_current(current, hand.Unit(10, 12, 2, (1, 20)).fingers)


@pytest.mark.parametrize("length, chosen", [(8.0, "model.1"), (20.19, "model.1"), (20.2, "model.2"), (99.99, "model.2")])
def test_bin_edges(length, chosen):
    bins = [("model.1", {"lmin": "8E-6", "lmax": "2.02E-5", "wmin": "7E-6", "wmax": "1.5E-5"}),
            ("model.2", {"lmin": "2.02E-5", "lmax": "1E-4", "wmin": "7E-6", "wmax": "1.5E-5"})]
    assert kit_models.pick_bin(bins, hand.Unit(10.0, length, 1, (1, 1)), "bins")[0] == chosen
    assert kit_models.pick_bin(list(reversed(bins)), hand.Unit(10.0, length, 1, (1, 1)), "bins")[0] == chosen


@pytest.mark.parametrize("width, length", [(10.0, 7.99), (10.0, 100.0), (6.99, 12.0), (15.0, 12.0)])
def test_outside_every_bin(width, length):
    bins = [("model.1", {"lmin": "8E-6", "lmax": "2.02E-5", "wmin": "7E-6", "wmax": "1.5E-5"}),
            ("model.2", {"lmin": "2.02E-5", "lmax": "1E-4", "wmin": "7E-6", "wmax": "1.5E-5"})]
    with pytest.raises(kit_models.KitDataError, match="no bin"):
        kit_models.pick_bin(bins, hand.Unit(width, length, 1, (1, 1)), "bins")


# kit files

def test_combined_set_reads_the_delvto_constant(tmp_path):
    kit = write_kit(tmp_path)
    sources = kit_models.combined_mismatch(kit, UNIT, DEVICE)
    assert sources == [kit_models.Source("delvto", pytest.approx(1e-3), 0.0)]
    card, _ = kit_models.combined_card(kit, hand.Unit(10.0, 12.0, 2, (1, 20)), DEVICE)
    assert card["toxe"] == "1E-8"


def test_combined_set_fails_without_its_constant(tmp_path):
    kit = write_kit(tmp_path)
    path = kit / "sky130A/libs.tech/combined/continuous/models_global.spice"
    path.write_text(path.read_text().replace("sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5", "sw_mm_vth0_other"))
    with pytest.raises(kit_models.KitDataError, match="no sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"):
        kit_models.combined_mismatch(kit, UNIT, DEVICE)


def test_combined_set_fails_on_a_garbled_constant(tmp_path):
    with pytest.raises(kit_models.KitDataError, match="not a number"):
        kit_models.combined_mismatch(write_kit(tmp_path, matching="1.2e-2x"), UNIT, DEVICE)


def test_combined_set_fails_on_a_missing_file(tmp_path):
    kit = write_kit(tmp_path)
    (kit / "sky130A/libs.tech/combined/continuous/models_fet.spice").unlink()
    with pytest.raises(kit_models.KitDataError, match="cannot read"):
        kit_models.combined_mismatch(kit, UNIT, DEVICE)


def test_combined_set_fails_on_a_term_it_does_not_model(tmp_path):
    active = "deltox = {sw_mm_tox_hv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}"
    with pytest.raises(kit_models.KitDataError, match="mismatch on deltox"):
        kit_models.combined_mismatch(write_kit(tmp_path, mismatch=active), UNIT, DEVICE)


def test_combined_set_fails_on_another_scaling(tmp_path):
    other = DELVTO.replace("/sqrt(l*w*mult)", "/sqrt(l*w)")
    with pytest.raises(kit_models.KitDataError, match="not A / sqrt"):
        kit_models.combined_mismatch(write_kit(tmp_path, mismatch=other), UNIT, DEVICE)


def test_combined_set_fails_without_mismatch(tmp_path):
    with pytest.raises(kit_models.KitDataError, match="no mismatch term"):
        kit_models.combined_mismatch(write_kit(tmp_path, mismatch="sd = 0"), UNIT, DEVICE)


def test_ngspice_set(tmp_path):
    # ndep = ni puts the surface potential at 0.4 V, so K1 sqrt(phi) = (0.5 + 0.1) * sqrt(0.4)
    sources, card, _ = hand.ngspice_set(write_kit(tmp_path), UNIT)
    oxide = 0.01 / 10
    assert sources[0] == kit_models.Source("toxe", pytest.approx(0.6 * math.sqrt(0.4) * oxide), pytest.approx(oxide))
    assert sources[1] == kit_models.Source("vth0", pytest.approx(1e-3), 0.0)
    assert card["k1"] == "0.5"


def test_ngspice_set_fails_on_a_garbled_slope(tmp_path):
    with pytest.raises(kit_models.KitDataError, match="toxe_slope"):
        hand.ngspice_set(write_kit(tmp_path, toxe="1.2e-2*"), UNIT)


def test_ngspice_set_fails_on_a_missing_slope(tmp_path):
    kit = write_kit(tmp_path)
    path = kit / f"sky130A/libs.ref/sky130_fd_pr/spice/{DEVICE}__mismatch.corner.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "vth0" not in line))
    with pytest.raises(kit_models.KitDataError, match="no sky130_fd_pr__pfet_g5v0d10v5__vth0_slope"):
        hand.ngspice_set(kit, UNIT)


def test_ngspice_set_fails_on_a_missing_model_file(tmp_path):
    kit = write_kit(tmp_path)
    (kit / f"sky130A/libs.ref/sky130_fd_pr/spice/{DEVICE}__tt.pm3.spice").unlink()
    with pytest.raises(kit_models.KitDataError, match="cannot read"):
        hand.ngspice_set(kit, UNIT)


def test_ngspice_set_takes_the_device_and_not_its_esd_twin(tmp_path):
    kit = write_kit(tmp_path)
    assert not (kit / f"sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_pfet_g5v0d10v5__tt.corner.spice").exists()
    hand.ngspice_set(kit, UNIT)


def test_ngspice_set_fails_on_a_garbled_parameter(tmp_path):
    with pytest.raises(kit_models.KitDataError, match="ndep"):
        hand.ngspice_set(write_kit(tmp_path, ndep="1.7e+17e"), UNIT)


# operating point

LOG = f"""\
v(s)-v(d) = 1.621663e+00
@m.x0.m{DEVICE}[gm] = 1.529837e-05
@m.x0.m{DEVICE}[id] = 5.000039e-06
@m.x0.m{DEVICE}[vth] = 1.014602e+00
"""


def test_operating_point_log():
    point = hand.parse_op(LOG)
    bias = hand.bias_from(point, hand.Unit(10, 12, 2, (1, 20)))
    assert bias.gm_over_id == pytest.approx(1.529837e-05 / 5.000039e-06)
    assert bias.overdrive == pytest.approx(1.621663 - 1.014602)


def test_operating_point_log_missing_a_value():
    with pytest.raises(kit_models.KitDataError, match="has no gm"):
        hand.parse_op("\n".join(line for line in LOG.splitlines() if "[gm]" not in line))


def test_operating_point_log_with_nan():
    with pytest.raises(kit_models.KitDataError, match="not finite"):
        hand.parse_op(LOG.replace("1.529837e-05", "nan"))


def test_op_deck_fails_without_the_kit(tmp_path):
    with pytest.raises(kit_models.KitDataError, match="cannot read"):
        hand.op_deck(tmp_path, hand.Unit(10, 12, 2, (1, 20)))


# cell and kit on this machine

def test_cell_file():
    unit = hand.read_unit(ROOT / "cells" / "mirror_p1x20.toml")
    assert unit == hand.Unit(w=10.0, l=12.0, fingers=2, ratio=(1, 20))


def test_cell_file_of_another_device(tmp_path):
    path = tmp_path / "cell.toml"
    path.write_text((ROOT / "cells" / "mirror_p1x20.toml").read_text().replace("pfet", "nfet"))
    with pytest.raises(kit_models.KitDataError, match="not pfet_g5v0d10v5"):
        hand.read_unit(path)


def test_kit_on_this_machine():
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT must name the kit"
    unit = hand.read_unit(ROOT / "cells" / "mirror_p1x20.toml")
    sources = kit_models.combined_mismatch(kit, unit, DEVICE)
    assert sources == [kit_models.Source("delvto", pytest.approx(12e-3 / math.sqrt(120)), 0.0)]
    sources, card, _ = hand.ngspice_set(kit, unit)
    assert sources[0].oxide == pytest.approx(1.2e-2 / math.sqrt(120))
    assert sources[1].vt == 0.0


def test_row_limit_follows_from_the_unit_pair():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "mirror_ratio_sigma")
    assert row["max"] == pytest.approx(0.26 / math.sqrt(2) * math.sqrt(1 + 1 / 20), abs=5e-5)
    assert row["samples"] == 40 and row["corners"] == ["tt"] and row["stretch"]
