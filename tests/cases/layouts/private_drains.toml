name = "private_drains"

[[row]]
origin = [0, 0]
w = 1000
l = 500
gates = ["S", "G", "G", "G", "G", "S"]
strips = ["S", "D2a", "S", "D1", "S", "D2b", "S"]
