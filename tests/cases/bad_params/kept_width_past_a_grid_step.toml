primitive = "mirror"
device = "pfet_g5v0d10v5"
w = 1.01
l = 0.5
fingers = 3
ratio = [1, 1]
pattern = "ABBA/BAAB"
dummies = 1
ring = "ntap"
