import cmath
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import pytest

from blocks.stimulator import sizing
from blocks.stimulator.benches import dc_figures
from blocks.stimulator.benches.corners import header
from gaumira.kit_models import combined

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "blocks" / "stimulator" / "benches"
NETLIST = ROOT / "build" / "netlist" / "stimulator.spice"
SOURCE_NETLIST = ROOT / "build" / "netlist" / "stimulator_source.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
VDD = 5.0
FREQUENCY = 10e3
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run(deck_text, name, netlist=NETLIST):
    """One ngspice run at tt in a folder of its own, with the deck's {vdd} written out as signoff does."""
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    folder = Path(tempfile.mkdtemp(prefix=f"{name}_"))
    text = deck_text.replace("{vdd}", repr(VDD))
    title, body = text.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{header('tt', 27, PDK_ROOT)}.include {netlist}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    # every line that mentions an error fails the run, but for printed figures such as lsb_error_pct = 1.9
    complaints = [line for line in (result.stdout + result.stderr).splitlines()
                  if "rror" in line and not re.fullmatch(r"\w+ = \S+", line.strip())]
    if result.returncode or complaints:
        pytest.fail(f"ngspice failed in {folder}: {(result.stderr or result.stdout)[-800:]}")
    return folder, result.stdout


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


@pytest.fixture(scope="module")
def design():
    char = sizing.Characterisation()
    return char, sizing.size(char, combined(PDK_ROOT))


def test_rout_and_compliance_against_sizing(design):
    """The dc bench at tt against the sizing code's r_o2 (1 + LG) with the substrate term, and its compliance."""
    char, built = design
    folder, _ = run((BENCHES / "dc.sp").read_text(), "dc")
    sweep = dc_figures.read_sweep(folder / "dc.data")
    measured = dc_figures.figures(sweep, VDD)
    voltages = sizing.nodes(char, built, "tt")
    assert measured["rout_mohm"] * 1e6 == pytest.approx(sizing.loop(char, built, "tt", voltages)["rout"], rel=0.25)
    predicted = sizing.compliance(char, built, "tt", voltages)["compliance"]
    assert measured["compliance_v"] == pytest.approx(predicted, rel=0.25)


def finger_vectors(netlist, cell, device):
    """The op-point vector names of every finger of one device of a primitive instance."""
    text = netlist.read_text()
    body = re.search(rf"^\.SUBCKT stimulator_{cell}\n(.*?)^\.ENDS", text, re.M | re.S)[1]
    names = re.findall(rf"^x({device}_\d+)$", body, re.M)
    return [f"@m.xdut.x{cell}.x{name}.msky130_fd_pr__pfet_g5v0d10v5" for name in names]


def test_ripple_against_hand_calculation():
    """gm_ua_per_v from the transient against G_m2 (V_DD - V_B) + g_ds2 V_DD + j w C_OUT V_DD.

    G_m2, g_ds2 and the drain junction capacitance of M2 are read from the operating point, and node B's
    tracking of VDD comes from a small-signal run at 10 kHz with the loop closed.
    """
    _, printed = run((BENCHES / "ripple.sp").read_text(), "ripple")
    transient = figures(printed)["gm_ua_per_v"]

    fingers = finger_vectors(NETLIST, "m12", "M2")
    assert len(fingers) == 40
    sums = "\n".join(f"let {name} = " + " + ".join(f"{finger}[{name}]" for finger in fingers)
                     for name in ("gm", "gds", "capbd"))
    deck = (BENCHES / "ripple.sp").read_text().split(".control")[0].replace(
        "vdd vdd 0 dc {vdd} sin({vdd} 50m 10k)", "vdd vdd 0 dc {vdd} ac 1")
    deck += f""".control
set num_threads=1
op
{sums}
echo "gm2 = $&gm"
echo "gds2 = $&gds"
echo "cout = $&capbd"
ac lin 1 {FREQUENCY} {FREQUENCY}
let tracking = v(vdd) - v(xdut.b)
print real(tracking) imag(tracking) real(i(vsense)) imag(i(vsense))
.endc
.end
"""
    _, printed = run(deck, "ripple_ac")
    values = {name: float(value) for name, value in re.findall(r"^(\w+\(\S+\)|\w+) = (\S+)$", printed, re.M)}
    gate = complex(values["real(tracking)"], values["imag(tracking)"])
    hand = (values["gm2"] * gate + values["gds2"] + 2j * math.pi * FREQUENCY * values["cout"]) * 1e6
    small_signal = abs(complex(values["real(i(vsense))"], values["imag(i(vsense))"])) * 1e6
    assert abs(hand) == pytest.approx(transient, rel=0.1)
    assert small_signal == pytest.approx(transient, rel=0.1)
    # the two halves nearly cancel, so neither alone stands for the figure
    assert abs(values["gm2"] * gate) * 1e6 > 2 * transient
    assert cmath.phase(gate) != 0


def node_run(out):
    """Node voltages of the schematic at tt with E1 held at out in the cathodic state."""
    deck = (BENCHES / "op.sp").read_text().split(".control")[0].replace("vhold e1h 0 {{vdd} / 2}",
                                                                        f"vhold e1h 0 {out!r}")
    names = ("a", "b", "vc4", "z4o", "m3m", "g3", "d1", "out")
    prints = "\n".join(f'echo "{name} = $&v(xdut.{name})"' for name in names)
    _, printed = run(deck + f".control\nset num_threads=1\nop\n{prints}\n.endc\n.end\n", "nodes")
    return figures(printed)


def test_nodes_against_the_schematic(design):
    """The sizing code's node voltages at tt against an operating point of the schematic."""
    char, built = design
    simulated = node_run(VDD / 2)
    solved = sizing.nodes(char, built, "tt", out=simulated["d1"])
    for name in ("A", "B", "VC4", "Z4O", "M3M", "G3"):
        assert solved[name] == pytest.approx(simulated[name.lower()], abs=0.03), name


def test_source_op_against_the_op_bench():
    """The source cell's op deck on its schematic against the whole block's op bench at tt: E1 there sits one
    switch drop below OUT, which moves the current by far less than 0.005 % and A, B and G3 by far less than 1 mV;
    D1 follows OUT."""
    whole = figures(run((BENCHES / "op.sp").read_text(), "op")[1])
    nodes = node_run(VDD / 2)
    alone = figures(run((BENCHES / "source_op.sp").read_text(), "source_op", SOURCE_NETLIST)[1])
    assert alone["error_pct"] == pytest.approx(whole["error_pct"], abs=0.005)
    assert alone["va_v"] == pytest.approx(nodes["a"], abs=1e-3)
    assert alone["vb_v"] == pytest.approx(nodes["b"], abs=1e-3)
    out = VDD / 2
    assert alone["vd1_v"] - out == pytest.approx(nodes["d1"] - nodes["out"], abs=1e-3)
    assert alone["vg3_v"] == pytest.approx(nodes["g3"], abs=1e-3)


def test_ota_offset_against_the_schematic(design):
    """D1 - OUT near VDD from the summing mirrors' copy errors against the schematic's operating point."""
    char, built = design
    simulated = node_run(VDD - sizing.COMPLIANCE_TARGET)
    offset, _ = sizing.ota_offset(char, built, "tt", simulated["out"])
    assert offset == pytest.approx(simulated["d1"] - simulated["out"], rel=0.3)


def test_m4_margin_against_the_schematic(design):
    """M4's V_DS - V_DSsat at full scale and tt against one of its output fingers in an operating point."""
    char, built = design
    finger = "@m.xdut.xm4.xM2_0.msky130_fd_pr__pfet_g5v0d10v5"
    deck = (BENCHES / "op.sp").read_text().split(".control")[0]
    prints = "\n".join(f'let {name} = abs({finger}[{name}])\necho "{name} = $&{name}"' for name in ("vds", "vdsat"))
    _, printed = run(deck + f".control\nset num_threads=1\nop\n{prints}\n.endc\n.end\n", "m4_margin")
    simulated = figures(printed)
    solved = sizing.regions(char, built, sizing.nodes(char, built, "tt"), "tt")["m4_out"]
    assert solved[0] == pytest.approx(simulated["vds"], abs=0.03)
    assert solved[2] == pytest.approx(simulated["vds"] - simulated["vdsat"], abs=0.03)
