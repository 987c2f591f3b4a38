primitive = "mirror"
device = "pfet_g5v0d10v5"
w = 2.0
l = 1.0
fingers = 3
ratio = [1, 4]
pattern = "abba"
dummies = 1
ring = "ntap"
