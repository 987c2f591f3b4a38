[[point]]
device = "nfet_01v8"
w = 1.0
l = 1.0
current = 1e-06
vds = 1.0
