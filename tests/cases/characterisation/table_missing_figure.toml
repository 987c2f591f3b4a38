# gsub is left out of the nfet point
[[point]]
device = "nfet_g5v0d10v5"
w = 10.0
l = 1.0
current = 1e-05
vds = 2.5

[point.tt]
vgs = 0.906
vth = 0.815
gm = 1.32e-04
gds = 2.8e-07
gm_over_id = 13.2
isub = 2.4e-11
cgg = 1.9e-14
sigma_pct = 4.7
