primitive = "mim_array"
device = "cap_mim_m3_1"
w = 1.0
l = 1.0
ratio = [1, 1]
pattern = "centroid2d"
