[[point]]
device = "nfet_g5v0d10v5"
w = 1.0
l = 1.0
current = 1e-06
vds = 1.0
vgs = 1.0
