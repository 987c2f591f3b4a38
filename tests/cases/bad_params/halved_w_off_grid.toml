primitive = "mirror"
device = "nfet_g5v0d10v5"
w = 1.005
l = 0.5
fingers = 1
ratio = [1, 1]
pattern = "interdigitated"
dummies = 1
ring = "ptap"
