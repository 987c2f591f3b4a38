name = "pair_vertical"

[[row]]
origin = [0, 0]
w = 1000
l = 500
vertical = true
gates = ["S", "G", "G", "S"]
strips = ["S", "D1", "S", "D2", "S"]

[[row]]
origin = [8000, 0]
w = 1000
l = 500
vertical = true
gates = ["S", "G", "G", "S"]
strips = ["S", "D2", "S", "D1", "S"]
