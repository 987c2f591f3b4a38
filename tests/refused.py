from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases"

REFUSED = {
    "w_below_min": "w = 0.415 um is below the minimum of 0.42 um",
    "l_below_min": "l = 0.495 um is below the minimum of 0.5 um",
    "w_off_grid": "w = 1.002 um is off the 5 nm grid",
    "l_off_grid": "l = 0.502 um is off the 5 nm grid",
    "ratio_zero": "ratio [1, 0] has a zero",
    "one_row_no_order": "has no one-row common-centroid order with 1 fingers a unit; fingers = 2 with w = 0.5 builds",
    "grid_even_rows": "has no point-symmetric grid with 1 fingers a unit; fingers = 2 with w = 0.5 or "
                      "pattern = \"interdigitated\"",
    "halved_w_below_min": "no finger count that keeps w times fingers at 0.42 um builds; "
                          "pattern = \"interdigitated\" or pattern = \"abba\" builds",
    "halved_w_off_grid": "fingers = 2 with w = 0.505 (w times fingers 1.01 um, not 1.005 um) builds",
    "kept_width_past_a_grid_step": "which 3 fingers do not allow; fingers = 4 with w = 0.76 "
                                   "(w times fingers 3.04 um, not 3.03 um) builds",
    "w_past_tap_reach": "w = 26.815 um is above 26.81 um, the widest that keeps every diffusion of these rows "
                        "within 15 um of a tap; fingers = 3 with w = 17.875 (w times fingers 53.625 um, "
                        "not 53.63 um) builds",
    "pattern_split_fingers": "splits each unit in 4, which 3 fingers do not allow; fingers = 4 with w = 0.75 builds",
    "pattern_mismatch": "holds units [1, 3], which do not match ratio [1, 4]",
    "pattern_letter": "pattern letters C name no device",
    "kit_nokit": "unknown kit 'nokit'",
    "gate_reach_diffpair": "gate_reach belongs to a mirror",
    "gate_reach_negative": "gate_reach = -0.005 um is below the minimum of 0.0 um",
    "gate_reach_off_grid": "gate_reach = 3.502 um is off the 5 nm grid",
    "gate_reach_past_tap_reach": "w = 24.34 um is above 24.33 um, the widest that keeps every diffusion",
    "ring_wrong_tap": "ring 'ptap' does not suit pfet_g5v0d10v5",
    "unknown_key": "unknown parameter width",
    "garbled": "not valid TOML",
    "name-with-dash": "a cell name takes letters, digits and underscores only",
    "diffpair_unequal": "devices must have equal units, not [2, 3]; ratio = [2, 2] or ratio = [3, 3] builds",
    "diffpair_three_devices": "a diffpair has two devices, not 3; ratio = [2, 2] builds",
    "diffpair_interdigitated": 'pattern "interdigitated" is for mirrors; a diffpair takes pattern = "abba"',
    "diffpair_one_finger": "ratio [1, 1] has no one-row common-centroid order with 1 fingers a unit; "
                           "fingers = 2 with w = 1.0 builds",
    "diffpair_ring_wrong_tap": "ring 'ntap' does not suit nfet_g5v0d10v5 (allowed: none, ptap, double)",
    "diffpair_tail_negative": "tail = -1 is below 0; tail = 0 draws none",
    "diffpair_tail_fraction": "tail must be a whole number of units, not 1.5",
    "mirror_with_tail": 'tail belongs to a diffpair; remove it or set primitive = "diffpair"',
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
    "mim_ratio_two_odd": "because 2 capacitors have an odd count of units; ratio = [2, 2] with w = 1.0 "
                         "(the same plate area with 50 % more edge) builds",
    "mim_ratio_two_odd_at_min": "odd count of units; no ratio keeps the plate area, because neither w nor l "
                                "halves to 1.0 um or more on the 5 nm grid",
    "mim_rows_even": "ratio [1] has no point-symmetric grid in 2 rows; leave rows out",
    "unit_array_odd_weights": "ratio [1, 2, 4, 8, 16, 31] has no point-symmetric grid with 1 fingers a unit; "
                              "fingers = 2 with w = 1.0 builds",
    "unit_array_with_tail": 'tail belongs to a diffpair; remove it or set primitive = "diffpair"',
}
