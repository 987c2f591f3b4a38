primitive = "mim_array"
device = "nfet_g5v0d10v5"
w = 2.0
l = 2.0
ratio = [1, 4]
pattern = "centroid2d"
