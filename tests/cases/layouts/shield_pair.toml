# a quiet wire and a digital wire on met1, 20 um long, 3.1 um apart edge to edge
name = "shield_pair"

[[wire]]
layer = "met1"
net = "Q"
at = [0, 0, 20000, 500]

[[wire]]
layer = "met1"
net = "DIG"
at = [0, 3600, 20000, 4100]
