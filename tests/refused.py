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
    "diffpair_unequal": "devices must have equal units, not [2, 3]; ratio = [2, 2] or ratio = [3, 3] builds",
    "diffpair_three_devices": "a diffpair has two devices, not 3; ratio = [2, 2] builds",
    "diffpair_interdigitated": 'pattern "interdigitated" is for mirrors; a diffpair takes pattern = "abba"',
    "diffpair_one_finger": "ratio [1, 1] has no one-row common-centroid order with 1 fingers a unit; fingers = 2 builds",
    "diffpair_ring_wrong_tap": "ring 'ntap' does not suit nfet_g5v0d10v5 (allowed: none, ptap, double)",
    "diffpair_tail_negative": "tail = -1 is below 0; tail = 0 draws none",
    "diffpair_tail_fraction": "tail must be a whole number of units, not 1.5",
    "mirror_with_tail": 'tail belongs to a diffpair; remove it or set primitive = "diffpair"',
    "unit_array_odd_weights": "ratio [1, 2, 4, 8, 16, 31] has no point-symmetric grid with 1 fingers a unit; "
                              "fingers = 2 builds",
    "unit_array_with_tail": 'tail belongs to a diffpair; remove it or set primitive = "diffpair"',
}
