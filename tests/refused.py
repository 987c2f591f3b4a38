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
    "mim_w_below_min": "w = 0.995 um is below the minimum of 1.0 um",
    "mim_l_off_grid": "l = 2.002 um is off the 5 nm grid",
    "mim_fingers": "a mim_array has no fingers; leave fingers out",
    "mim_ring": "ring 'ptap' does not suit cap_mim_m3_1 (allowed: none)",
    "mim_dummies_zero": "dummies = 0 is below 1",
    "mim_mos_device": "a mim_array is built of cap_mim_m3_1, not nfet_g5v0d10v5",
    "mirror_mim_device": "a mirror is built of nfet_g5v0d10v5 or pfet_g5v0d10v5, not cap_mim_m3_1",
    "mim_pattern_row": "is a row of fingers, and a mim_array is a grid; pattern = \"centroid2d\" builds",
    "mim_pattern_off_centroid": "pattern 'AB/Bx' does not share one centroid; pattern = \"centroid2d\" builds",
    "mim_pattern_mismatch": "holds units [1, 2], which do not match ratio [1, 4]; pattern = \"centroid2d\" builds",
    "mim_ratio_two_odd": "because 2 capacitors have an odd count of units; ratio = [2, 2] builds",
    "mim_rows_even": "ratio [1] has no point-symmetric grid in 2 rows; leave rows out",
}
