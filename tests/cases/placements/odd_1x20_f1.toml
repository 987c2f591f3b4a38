primitive = "mirror"
device = "pfet_g5v0d10v5"
ratio = [1, 20]
pattern = "interdigitated"
dummies = 1
ring = "ntap"
w = 1.0
l = 0.5
fingers = 1
