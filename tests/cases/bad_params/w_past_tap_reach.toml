primitive = "mirror"
device = "nfet_g5v0d10v5"
w = 26.815
l = 0.5
fingers = 2
ratio = [1, 4]
pattern = "interdigitated"
dummies = 1
ring = "ptap"
