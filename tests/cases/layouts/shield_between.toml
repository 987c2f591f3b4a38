# the pair 2.9 um apart with a grounded met1 wire in the middle of the space
name = "shield_between"

[[wire]]
layer = "met1"
net = "Q"
at = [0, 0, 20000, 500]

[[wire]]
layer = "met1"
net = "VSS"
at = [0, 1700, 20000, 2200]

[[wire]]
layer = "met1"
net = "DIG"
at = [0, 3400, 20000, 3900]
