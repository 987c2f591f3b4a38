primitive = "mirror"
device = "nfet_g5v0d10v5"
w = 0.5
l = 0.5
fingers = 3
ratio = [7, 8]
pattern = "centroid2d"
dummies = 2
ring = "none"
