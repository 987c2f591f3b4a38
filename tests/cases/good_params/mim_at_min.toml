primitive = "mim_array"
device = "cap_mim_m3_1"
w = 1.0
l = 1.0
ratio = [1, 2]
pattern = "centroid2d"
