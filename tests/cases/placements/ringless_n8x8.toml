primitive = "mirror"
device = "nfet_g5v0d10v5"
w = 1.5
l = 0.6
fingers = 5
ratio = [8, 8]
pattern = "centroid2d"
dummies = 2
ring = "none"
