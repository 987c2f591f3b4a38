# a [2, 2] pair with a gate each over rows of two widths, and a tail row on TG and TS
#   row 0, y centre 500, area 500 x 1000: G1 at x 1750, G2 at x 2750
#   row 1, y centre 9000, area 500 x 2000: G2 at x 1750, G1 at x 2750
# D1: area 1.5e6, x = (0.5e6 1750 + 1e6 2750) / 1.5e6 = 2416.667, y = (0.5e6 500 + 1e6 9000) / 1.5e6 = 6166.667
# D2: area 1.5e6, x = (0.5e6 2750 + 1e6 1750) / 1.5e6 = 2083.333, y = 6166.667
# offset = 333.333 nm in x; the tail is one device on drain S, so its own offset is 0
name = "hand_diffpair"

[[row]]
origin = [0, 0]
w = 1000
l = 500
gates = ["S", "G1", "G2", "S"]
strips = ["S", "D1", "S", "D2", "S"]

[[row]]
origin = [0, 8000]
w = 2000
l = 500
gates = ["S", "G2", "G1", "S"]
strips = ["S", "D2", "S", "D1", "S"]

[[row]]
origin = [0, 16000]
w = 1000
l = 500
gates = ["TS", "TG", "TG", "TS"]
strips = ["TS", "S", "TS", "S", "TS"]
