import os

import pytest

from blocks.stimulator.benches.corners import CORNERS, CornerError, header


def test_header_rescap_by_corner(tmp_path):
    root = os.environ["PDK_ROOT"]
    assert "res_high__cap_high.spice" in header("ss", -20, root)
    assert "parameters_res_high" in header("ss", 85, root)
    assert "res_low__cap_low__lin.spice" in header("ff", 85, root)
    for process in ("tt", "sf", "fs"):
        text = header(process, 27, root)
        assert "res_typical__cap_typical.spice" in text and "parameters_cap_nom" in text
        assert f"corners/{process}.spice" in text and f"parameters_fet_{process}.spice" in text
    assert ".temp -20" in header("tt", -20, root)
    assert len(CORNERS) == 11


def test_header_fails_on_a_missing_model_file(tmp_path):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text("* empty\n")
    with pytest.raises(CornerError, match="missing"):
        header("tt", 27, tmp_path)
    with pytest.raises(CornerError, match="no combined model set"):
        header("tt", 27, tmp_path / "elsewhere")
