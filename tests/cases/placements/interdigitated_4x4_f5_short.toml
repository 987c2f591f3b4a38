primitive = "mirror"
device = "nfet_g5v0d10v5"
w = 1.0
l = 0.5
fingers = 5
ratio = [4, 4]
pattern = "interdigitated"
dummies = 1
ring = "ptap"
