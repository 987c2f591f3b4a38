primitive = "mirror"
device = "pfet_g5v0d10v5"
w = 1.0
l = 0.5
fingers = 2
ratio = [1, 1]
pattern = "BAxxAB"
dummies = 1
ring = "ntap"
