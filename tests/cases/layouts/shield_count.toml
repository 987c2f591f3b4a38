# read from the drawing: Q1 on met1 has DIG1 on met2 1 um to its side (one run) and
# DIG2 on met1 2 um beyond a VSS wire (shielded); Q2 on met2 lies under DIG3 on met3
# (one run) and 5 um from DIG1 (out of reach); DIG4 on met3 is 2 um from Q1 but two
# metals up (not counted), so unshielded_quiet_digital_runs = 2
name = "shield_count"
runs = 2

[[wire]]
layer = "met1"
net = "Q1"
at = [0, 0, 20000, 500]

[[wire]]
layer = "met2"
net = "DIG1"
at = [0, -1500, 20000, -1000]

[[wire]]
layer = "met1"
net = "VSS"
at = [0, 1000, 20000, 1500]

[[wire]]
layer = "met1"
net = "DIG2"
at = [0, 2500, 20000, 3000]

[[wire]]
layer = "met2"
net = "Q2"
at = [0, -6500, 20000, -6000]

[[wire]]
layer = "met3"
net = "DIG3"
at = [0, -6500, 20000, -6000]

[[wire]]
layer = "met3"
net = "DIG4"
at = [0, 2500, 20000, 3000]
