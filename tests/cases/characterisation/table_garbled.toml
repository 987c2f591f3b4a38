[[point]]
device = "nfet_g5v0d10v5"
w = 10.0
l = 1.0
current = 1e-05
vds = 2.5
[point.tt
vgs = 0.906
