# gate centres and areas, in nm and nm2
#   row 0, y centre 500, area 500 x 1000: A at x 1750, B at x 2750
#   row 1, y centre 9000, area 500 x 2000: B at x 1750, A at x 2750
#   row 2, vertical, x centre 12500, area 500 x 1000: A at y 1750
# A: area 2e6, x = (0.5e6 1750 + 1e6 2750 + 0.5e6 12500) / 2e6 = 4937.5
#              y = (0.5e6 500 + 1e6 9000 + 0.5e6 1750) / 2e6 = 5062.5
# B: area 1.5e6, x = (0.5e6 2750 + 1e6 1750) / 1.5e6 = 2083.333
#                y = (0.5e6 500 + 1e6 9000) / 1.5e6 = 6166.667
# offset = max(2854.167, 1104.167) nm; an unweighted mean would give x 5666.7 and 2250
name = "hand_centroid"

[[row]]
origin = [0, 0]
w = 1000
l = 500
gates = ["S", "G", "G", "S"]
strips = ["S", "D1", "S", "D2", "S"]

[[row]]
origin = [0, 8000]
w = 2000
l = 500
gates = ["S", "G", "G", "S"]
strips = ["S", "D2", "S", "D1", "S"]

[[row]]
origin = [12000, 0]
w = 1000
l = 500
vertical = true
gates = ["S", "G", "S"]
strips = ["S", "S", "D1", "S"]
