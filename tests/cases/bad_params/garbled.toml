primitive = "mirror"
device = "pfet_g5v0d10v5
w = 1.0
