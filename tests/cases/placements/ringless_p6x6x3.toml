primitive = "mirror"
device = "pfet_g5v0d10v5"
w = 0.75
l = 1.0
fingers = 1
ratio = [6, 6, 3]
pattern = "abba"
dummies = 3
ring = "none"
