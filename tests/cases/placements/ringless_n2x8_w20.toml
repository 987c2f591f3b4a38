primitive = "mirror"
device = "nfet_g5v0d10v5"
w = 20.0
l = 0.6
fingers = 7
ratio = [2, 8]
pattern = "abba"
dummies = 2
ring = "none"
