primitive = "diffpair"
device = "nfet_g5v0d10v5"
w = 0.42
l = 0.5
fingers = 2
ratio = [1, 1]
pattern = "abba"
tail = 0
ring = "ptap"
