primitive = "mirror"
device = "cap_mim_m3_1"
w = 2.0
l = 2.0
fingers = 2
ratio = [1, 4]
pattern = "interdigitated"
