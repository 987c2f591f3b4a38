# read from the drawing: the ptap ring B is closed and tied, the ntap ring GR has a 5 nm
# gap in its left side, and the ptap ring VSUB is closed but has no contact to its pad,
# so ring_gaps = 1 (GR) and rings_untied = 1 (VSUB)
name = "rings"
gaps = 1
untied = 1

[[row]]
origin = [0, 0]
w = 1000
l = 500
gates = ["S", "G", "G", "S"]
strips = ["S", "D1", "S", "D2", "S"]

[[row]]
origin = [0, 8000]
w = 1000
l = 500
gates = ["S", "G", "G", "S"]
strips = ["S", "D2", "S", "D1", "S"]

[[ring]]
kind = "ptap"
net = "B"
at = [-2000, -3000, 6500, 12000]

[[ring]]
kind = "ntap"
net = "GR"
at = [-3500, -4500, 8000, 13500]
gaps = [[-3600, 4000, -3000, 4005]]

[[ring]]
kind = "ptap"
net = "VSUB"
at = [-5000, -6000, 9500, 15000]
tied = false
