from tests.conftest import ROOT

PLACEMENTS = ROOT / "tests" / "cases" / "placements"

# grid, parting dummies in each row, dummies that face a drain
PLACED = {
    "interdigitated_4x4_f5": (["AA", "BB", "BB", "AA"], 0, 0),
    "interdigitated_4x4_f5_short": (["AABBBBAA"], 0, 0),
    "odd_1x4_f1": (["BBABB"], 2, 1),
    "odd_1x20_f1": (["BBBBBBBBBBABBBBBBBBBB"], 2, 1),
    "abba_1x4_f3": (["BBABB"], 2, 1),
    "split_1x1_f2": (["ABBA"], 0, 2),
    "split_1x1_f6": (["ABBA"], 0, 2),
    "filler_parts_1x4": (["BBxAxBB"], 0, 1),
    "filler_between_drains": (["BAxAB"], 2, 4),
    "filler_pair_between_drains": (["BAxxAB"], 0, 4),
    "centroid2d_6x7": (list("ABABABBBABABA"), 0, 0),
    "centroid2d_6x7_rows3": (["xABAB", "ABBBA", "BABAx"], 0, 0),
    "centroid2d_6x7_f1": (["xAABB", "ABBBA", "BBAAx"], 2, 7),
    "fold_1x20": (["BBBBBBB", "BBBABBB", "BBBBBBB"], 0, 0),
    "ringless_n7x6": (list("AABBABABABBAA"), 0, 13),
    "ringless_p6x6x3": (["AAABBBCCCBBBAAA"], 4, 5),
    "ringless_n2x8_w20": (["BBBBAABBBB"], 0, 0),
    "ringless_n7x8": (["BBA", "ABB", "AAA", "BBA", "ABB"], 0, 5),
    "ringless_n8x8": (["AABB", "AABB", "BBAA", "BBAA"], 0, 0),
}
