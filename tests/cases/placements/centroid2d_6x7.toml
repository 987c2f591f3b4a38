primitive = "mirror"
device = "nfet_g5v0d10v5"
w = 0.42
l = 16.0
fingers = 2
ratio = [6, 7]
pattern = "centroid2d"
dummies = 1
ring = "ptap"
