from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases"

REFUSED = {
    "w_below_min": "w = 0.415 um is below the minimum of 0.42 um",
    "l_below_min": "l = 0.495 um is below the minimum of 0.5 um",
    "w_off_grid": "w = 1.002 um is off the 5 nm grid",
    "l_off_grid": "l = 0.502 um is off the 5 nm grid",
    "ratio_zero": "ratio [1, 0] has a zero",
    "one_row_no_order": "has no one-row common-centroid order with 1 fingers a unit; fingers = 2 builds",
    "grid_even_rows": "has no point-symmetric grid with 1 fingers a unit; fingers = 2 or pattern = \"interdigitated\"",
    "pattern_split_fingers": "splits each unit in 4, which 3 fingers do not allow; fingers = 12 builds",
    "pattern_mismatch": "holds units [1, 3], which do not match ratio [1, 4]",
    "pattern_letter": "pattern letters C name no device",
    "kit_nokit": "unknown kit 'nokit'",
    "ring_wrong_tap": "ring 'ptap' does not suit pfet_g5v0d10v5",
    "unknown_key": "unknown parameter width",
    "garbled": "not valid TOML",
    "name-with-dash": "a cell name takes letters, digits and underscores only",
}
