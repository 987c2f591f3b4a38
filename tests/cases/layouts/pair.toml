name = "pair"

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
