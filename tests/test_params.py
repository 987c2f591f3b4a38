import pytest

from gaumira.build import main as build
from gaumira.mim_plan import plan_mim
from gaumira.mirror import draw_mirror
from gaumira.params import ParamError, check, load_cell
from gaumira.plan import plan_cell
from tests.refused import CASES, REFUSED

PLANNERS = {"mirror": plan_cell, "diffpair": plan_cell, "unit_array": plan_cell, "mim_array": plan_mim}


def refusal(path):
    with pytest.raises(ParamError) as caught:
        params = load_cell(path)
        PLANNERS[params.primitive](params)
    return str(caught.value)


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_bad_parameters_are_refused(case):
    assert REFUSED[case] in refusal(CASES / "bad_params" / f"{case}.toml")


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_bad_parameters_write_no_layout(case, tmp_path, capsys):
    output = tmp_path / "cell.gds"
    assert build([str(CASES / "bad_params" / f"{case}.toml"), "-o", str(output)]) == 1
    assert REFUSED[case] in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_every_bad_case_is_listed():
    files = {path.stem for path in (CASES / "bad_params").glob("*.toml")}
    assert files == set(REFUSED)


def test_missing_cell_file(tmp_path):
    with pytest.raises(ParamError, match="no such cell file"):
        load_cell(tmp_path / "absent.toml")


@pytest.mark.parametrize("case", ["w_at_min", "l_at_min", "odd_fingers_paired", "diffpair_tail_zero",
                                  "diffpair_tail_one", "gate_reach_at_tap_reach"])
def test_limits_themselves_are_accepted(case):
    plan = plan_cell(load_cell(CASES / "good_params" / f"{case}.toml"))
    assert plan.fingers


def test_a_gate_reach_lifts_the_gate_contacts_and_the_tap_above():
    table = dict(primitive="mirror", device="pfet_g5v0d10v5", w=2.0, l=0.5, fingers=2, ratio=[1],
                 pattern="interdigitated")
    plain, _ = draw_mirror(check("men", table))
    lifted, _ = draw_mirror(check("men", table | {"gate_reach": 3.5}))
    assert lifted.bbox().height() - plain.bbox().height() == 3500

    def lowest_gate_contact(canvas):
        diff = canvas.region("diff").bbox()
        return min(box.bottom for box in (piece.bbox() for piece in canvas.region("licon").each()) if box.bottom > diff.top)

    assert lowest_gate_contact(lifted) - lowest_gate_contact(plain) == 3500


def test_a_mirror_may_name_the_default_tail():
    table = dict(primitive="mirror", device="nfet_g5v0d10v5", w=1.0, l=0.5, fingers=2, ratio=[1, 4],
                 pattern="interdigitated", tail=0)
    assert check("mirror_tail_zero", table).tail == 0
