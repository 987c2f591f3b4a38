primitive = "mirror"
device = "nfet_g5v0d10v5"
w = 24.33
l = 0.5
fingers = 2
ratio = [1]
pattern = "interdigitated"
gate_reach = 3.0
