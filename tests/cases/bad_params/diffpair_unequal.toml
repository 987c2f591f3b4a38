primitive = "diffpair"
device = "nfet_g5v0d10v5"
w = 2.0
l = 1.0
fingers = 2
ratio = [2, 3]
pattern = "abba"
ring = "ptap"
