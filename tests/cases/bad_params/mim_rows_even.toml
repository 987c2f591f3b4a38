primitive = "mim_array"
device = "cap_mim_m3_1"
w = 2.0
l = 2.0
ratio = [1]
pattern = "centroid2d"
rows = 2
