primitive = "unit_array"
device = "nfet_g5v0d10v5"
w = 2.0
l = 2.0
fingers = 2
ratio = [1, 2, 4]
pattern = "centroid2d"
tail = 2
ring = "ptap"
