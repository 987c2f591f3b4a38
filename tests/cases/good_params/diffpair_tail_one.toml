primitive = "diffpair"
device = "pfet_g5v0d10v5"
w = 1.0
l = 0.5
fingers = 1
ratio = [2, 2]
pattern = "ABBA"
tail = 1
ring = "ntap"
