primitive = "mirror"
device = "nfet_g5v0d10v5"
w = 1.0
l = 0.5
fingers = 6
ratio = [1, 1]
pattern = "abba"
dummies = 2
ring = "ptap"
