primitive = "diffpair"
device = "pfet_g5v0d10v5"
w = 2.0
l = 1.0
fingers = 1
ratio = [1, 1]
pattern = "abba"
ring = "ntap"
