import pytest

from blocks.stimulator.benches import wiring
from blocks.stimulator.benches.netsplit import NetlistError
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "wiring"
PIECES = (CASES / "pieces.spice").read_text()


def femto(totals):
    return {net: round(value * 1e15, 9) for net, value in totals.items()}


def test_pieces_add_up_to_the_hand_sum():
    assert femto(wiring.wiring(PIECES, "blk", ["D1", "B"])) == {None: 1266.0, "D1": 13.0, "B": 250.5}


@pytest.mark.parametrize("order", [["D1", "B"], ["B", "D1"]])
def test_net_order_does_not_change_the_figures(order):
    totals = femto(wiring.wiring(PIECES, "blk", order))
    assert (totals["D1"], totals["B"]) == (13.0, 250.5)


def test_case_of_the_net_name_does_not_matter():
    assert femto(wiring.wiring(PIECES, "blk", ["d1"]))["d1"] == 13.0


@pytest.mark.parametrize("word, value", [("2.5e-15", 2.5e-15), ("10f", 1e-14), ("1p", 1e-12), ("3.3fF", 3.3e-15),
                                         ("0.1meg", 1e5)])
def test_spice_values(word, value):
    assert wiring.farads(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["ten", "1x", "-1f", ""])
def test_garbled_values_are_refused(word):
    with pytest.raises(NetlistError):
        wiring.farads(word)


def test_a_missing_net_is_refused():
    with pytest.raises(NetlistError, match="no net G3"):
        wiring.wiring(PIECES, "blk", ["G3"])


def test_a_netlist_without_capacitors_is_refused():
    text = "\n".join(line for line in PIECES.splitlines() if not line.startswith("C"))
    with pytest.raises(NetlistError, match="no capacitor"):
        wiring.wiring(text, "blk", ["D1"])


def test_a_capacitor_without_a_value_is_refused():
    with pytest.raises(NetlistError):
        wiring.wiring(PIECES.replace("Cw4 b VSS 100f", "Cw4 b VSS"), "blk", ["B"])


def test_another_cell_is_refused():
    with pytest.raises(NetlistError, match="no cell"):
        wiring.wiring(PIECES, "other", ["D1"])


def test_the_command_prints_each_net_and_fails_on_a_missing_file(tmp_path, capsys):
    path = tmp_path / "pieces.spice"
    path.write_text(PIECES)
    assert wiring.main([str(path), "D1", "B", "--cell", "blk"]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == ["all_wiring_ff = 1266", "d1_wiring_ff = 13", "b_wiring_ff = 250.5"]
    assert wiring.main([str(tmp_path / "absent.spice"), "D1", "--cell", "blk"]) == 1
