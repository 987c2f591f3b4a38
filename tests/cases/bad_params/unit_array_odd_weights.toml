primitive = "unit_array"
device = "pfet_g5v0d10v5"
w = 2.0
l = 8.0
fingers = 1
ratio = [1, 2, 4, 8, 16, 31]
pattern = "centroid2d"
ring = "ntap"
