# a table with the pfet point at tt only
[[point]]
name = "nfet_10x1"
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
gsub = 2.1e-10
cgg = 1.9e-14
sigma_pct = 4.7

[point.ss_cold]
vgs = 1.02
vth = 0.93
gm = 1.2e-04
gds = 2.2e-07
gm_over_id = 12.0
isub = 1.1e-11
gsub = 1.0e-10
cgg = 1.9e-14
sigma_pct = 4.9

[[point]]
name = "pfet_20x12"
device = "pfet_g5v0d10v5"
w = 20.0
l = 12.0
current = 1e-05
vds = 2.5

[point.tt]
vgs = 1.62
vth = 1.016
gm = 3.06e-05
gds = 9.1e-08
gm_over_id = 3.06
cgg = 4.8e-13
sigma_pct = 0.41
