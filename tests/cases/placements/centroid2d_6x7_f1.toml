primitive = "mirror"
device = "pfet_g5v0d10v5"
w = 1.0
l = 1.0
fingers = 1
ratio = [6, 7]
pattern = "centroid2d"
dummies = 1
ring = "ntap"
