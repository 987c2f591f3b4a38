primitive = "mirror"
device = "nfet_g5v0d10v5"
w = 0.42
l = 0.5
fingers = 1
ratio = [1, 4]
pattern = "centroid2d"
rows = 2
dummies = 1
ring = "ptap"
