# a bridge of diffusion joins the last source strips of the two rows
name = "joined_rows"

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

[[box]]
layer = "diff"
at = [4100, 1000, 4400, 8000]
