primitive = "diffpair"
device = "pfet_g5v0d10v5"
w = 2.0
l = 2.0
fingers = 2
ratio = [1, 1]
pattern = "abba"
gate_reach = 3.5
