primitive = "mirror"
device = "pfet_g5v0d10v5"
w = 2.0
l = 0.5
fingers = 2
ratio = [1]
pattern = "interdigitated"
gate_reach = 3.502
