primitive = "mim_array"
device = "cap_mim_m3_1"
w = 0.995
l = 2.0
ratio = [1, 4]
pattern = "centroid2d"
