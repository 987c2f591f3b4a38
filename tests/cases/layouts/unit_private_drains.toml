name = "unit_private_drains"
# a [1, 2] unit array of 2-finger units drawn BAB, with unit-wide end dummies and a dummy row below and above
# the two units of D2 have drains of their own, D2a and D2b, so the array resolves into 3 devices against 2 weights;
# with both on D2 the gate centroids of D1 and D2 meet at gate 4.5 of the middle row

[[row]]
origin = [0, 0]
w = 1000
l = 500
gates = ["S", "S", "S", "S", "S", "S", "S", "S", "S", "S"]
strips = ["S", "S", "S", "S", "S", "S", "S", "S", "S", "S", "S"]

[[row]]
origin = [0, 8000]
w = 1000
l = 500
gates = ["S", "S", "G", "G", "G", "G", "G", "G", "S", "S"]
strips = ["S", "S", "S", "D2a", "S", "D1", "S", "D2b", "S", "S", "S"]

[[row]]
origin = [0, 16000]
w = 1000
l = 500
gates = ["S", "S", "S", "S", "S", "S", "S", "S", "S", "S"]
strips = ["S", "S", "S", "S", "S", "S", "S", "S", "S", "S", "S"]
