import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from tests.conftest import ROOT

SCRIPT = ROOT / "blocks" / "stimulator" / "benches" / "dc_figures.py"
CASES = ROOT / "tests" / "cases" / "dc"
RUNS = Path("/tmp") / ROOT.name
NAMES = ["compliance_v", "rout_mohm", "gout_ns"]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dc_figures = load("dc_figures", SCRIPT)
generate = load("dc_generate", CASES / "generate.py")


def printed(text):
    lines = [re.fullmatch(r"(\w+) = (\S+)", line) for line in text.splitlines()]
    assert all(lines), text
    assert [line[1] for line in lines] == NAMES, text
    return {line[1]: float(line[2]) for line in lines}


def case(name):
    return CASES / f"{name}.data"


def figures(capsys, path, *options):
    code = dc_figures.main(["--data", str(path), "--vdd", "5", *options])
    out, err = capsys.readouterr()
    assert code == 0, err
    return printed(out)


def refusal(capsys, *arguments):
    code = dc_figures.main(list(arguments))
    out, err = capsys.readouterr()
    assert code != 0 and out == ""
    return err


@pytest.fixture
def run_folder():
    RUNS.mkdir(exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="dc_", dir=RUNS))
    yield folder
    shutil.rmtree(folder)


def ngspice(folder, name, deck):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit"
    (folder / name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], capture_output=True, text=True, cwd=folder, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in log.lower(), log
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))


# committed sweeps

def test_committed_sweeps_are_current():
    expected = generate.render()
    assert {path.name for path in CASES.glob("*.data")} == set(expected)
    for name, text in expected.items():
        assert (CASES / name).read_text() == text, f"{name} is stale; run tests/cases/dc/generate.py"


# compliance

@pytest.mark.parametrize("name, compliance", [
    ("edge_inside", 0.02 * 0.02 / 1.02),
    ("fall", 0.5),
    ("rise", 0.5),
    ("rise_then_fall", 1.75),
    ("fall_then_rise", 1.75),
    ("descending", 0.5),
    ("two_vectors", 0.5),
    ("window_three_points", 0.5),
    ("five_points", 1.2),
])
def test_compliance(capsys, name, compliance):
    assert figures(capsys, case(name))["compliance_v"] == pytest.approx(compliance, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("edge_outside", "stays within 1% of its mid-swing value down to 0 V across"),
    ("flat", "stays within 1%"),
    ("empty", "holds no sweep points"),
    ("garbled_word", "garbled_word.data:102: 'Error: no such vector istim' is not a row of numbers"),
    ("garbled_column", "garbled_column.data:102:"),
    ("garbled_nan", "not finite"),
    ("two_vectors_scales_differ", "two_vectors_scales_differ.data:42:"),
    ("non_monotonic", "not strictly monotonic"),
    ("window_two_points", "2 sweep points lie within 0.1 V of mid-swing"),
    ("four_points", "4 points, fewer than 5"),
    ("mid_outside", "outside the sweep (0 to 2 V across)"),
    ("zero_at_mid", "zero at mid-swing"),
    ("negative", "-0.0002 A at mid-swing"),
    ("sign_change", "at 4.5 V across, so it changes sign"),
])
def test_refused_sweeps(capsys, name, message):
    assert message in refusal(capsys, "--data", str(case(name)), "--vdd", "5")


def test_missing_file(capsys):
    assert "cannot read" in refusal(capsys, "--data", str(case("missing")), "--vdd", "5")


def test_supply_must_be_given(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert "no supply" in refusal(capsys, "--data", str(case("fall")))
    assert "not a number" in refusal(capsys, "--data", str(case("fall")), "--vdd", "5V")


def test_sweep_must_be_given(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert "no sweep" in refusal(capsys, "--vdd", "5")


# output resistance and conductance

def test_resistance_of_a_source_that_rises_with_the_voltage_across(capsys):
    found = figures(capsys, case("resistance_rise"))
    assert found["rout_mohm"] == pytest.approx(50, rel=1e-3)
    assert found["gout_ns"] == pytest.approx(20, rel=1e-3)
    current = generate.CURRENT
    assert found["compliance_v"] == pytest.approx(0.99 * current * 0.5 / (current - 2 / 50e6), abs=1e-6)


def test_resistance_of_a_source_that_falls_with_the_voltage_across(capsys):
    found = figures(capsys, case("resistance_fall"))
    assert found["rout_mohm"] == pytest.approx(50, rel=1e-3)
    assert found["gout_ns"] == pytest.approx(-20, rel=1e-3)


def test_mid_swing_can_be_moved(capsys):
    found = figures(capsys, case("resistance_rise"), "--mid", "1.5")
    current = generate.CURRENT
    assert found["rout_mohm"] == pytest.approx(50, rel=1e-3)
    assert found["compliance_v"] == pytest.approx(0.99 * (current - 1 / 50e6) * 0.5 / (current - 2 / 50e6), abs=1e-6)


def test_flat_window_prints_an_unbounded_resistance(capsys):
    found = figures(capsys, case("fall"))
    assert found["rout_mohm"] == float("inf") and found["gout_ns"] == 0


# as the sign-off command runs it

def test_post_command_reads_the_run_folder(run_folder):
    shutil.copy(case("resistance_rise"), run_folder / "dc.data")
    environment = os.environ | {"SIGNOFF_DIR": str(run_folder), "SIGNOFF_VDD": "5.0"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT,
                            env=environment, timeout=30)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["rout_mohm"] == pytest.approx(50, rel=1e-3)


def test_post_command_fails_without_printing(run_folder):
    environment = os.environ | {"SIGNOFF_DIR": str(run_folder), "SIGNOFF_VDD": "5.0"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT,
                            env=environment, timeout=30)
    assert result.returncode != 0 and result.stdout == ""
    assert "dc.data" in result.stderr


# ideal source behind 5 kohm, in ngspice

def test_closed_form_circuit(capsys, run_folder):
    ngspice(run_folder, "closed_form.sp", (CASES / "closed_form.sp").read_text())
    found = figures(capsys, run_folder / "ideal.data")
    assert found["compliance_v"] == pytest.approx(0.99 * 200e-6 * 5e3, abs=1e-3)

    found = figures(capsys, run_folder / "parallel.data")
    current, series, parallel = 200e-6, 5e3, 100e6
    expected = 0.99 * (current + 2.5 / parallel) / (1 / series + 1 / parallel)
    assert found["compliance_v"] == pytest.approx(expected, abs=1e-3)
    assert found["rout_mohm"] == pytest.approx(100, rel=1e-3)
    assert found["gout_ns"] == pytest.approx(10, rel=1e-3)


def test_closed_form_circuit_with_the_default_tolerances(capsys, run_folder):
    lines = (CASES / "closed_form.sp").read_text().splitlines(keepends=True)
    assert sum(line.startswith(".options") for line in lines) == 1
    ngspice(run_folder, "closed_form.sp", "".join(line for line in lines if not line.startswith(".options")))
    assert figures(capsys, run_folder / "parallel.data")["rout_mohm"] == pytest.approx(100, rel=0.05)


# single pfet_g5v0d10v5 of 800/4 um

def test_single_device_against_a_fine_sweep(capsys, run_folder):
    log = ngspice(run_folder, "pfet_800_4.sp", (CASES / "pfet_800_4.sp").read_text())
    assert float(log["bias_vsd_v"]) == pytest.approx(2.5, abs=1e-3)
    assert float(log["fine_istim_mid_a"]) == pytest.approx(200e-6, rel=1e-4)
    found = figures(capsys, run_folder / "dc.data")
    assert found["compliance_v"] == pytest.approx(float(log["fine_compliance_v"]), abs=0.01)
    assert found["compliance_v"] == pytest.approx(1.93, abs=0.01)
    assert found["gout_ns"] == pytest.approx(1e9 * float(log["bias_gds_s"]), rel=0.02)
    assert float(log["bias_vdsat_v"]) == pytest.approx(0.21, abs=0.01)
