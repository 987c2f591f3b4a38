primitive = "mirror"
device = "nfet_g5v0d10v5"
w = 0.42
l = 4.0
fingers = 7
ratio = [7, 6]
pattern = "centroid2d"
dummies = 2
ring = "none"
