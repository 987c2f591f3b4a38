# gm is a string
[[point]]
device = "pfet_g5v0d10v5"
w = 20.0
l = 12.0
current = 1e-05
vds = 2.5

[point.tt]
vgs = 1.62
vth = 1.016
gm = "3.06e-05"
gds = 9.1e-08
gm_over_id = 3.06
cgg = 4.8e-13
sigma_pct = 0.41
