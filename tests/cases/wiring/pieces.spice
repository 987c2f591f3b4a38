* rc extraction in the form Magic writes, values chosen for a hand sum
.subckt blk VDD VSS D1 B
X0 D1 B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=16
Rw0 d1 d1__n1 12.5
Rw1 d1__n1 d1__n2 7.5
Cw0 d1 VSS 10f
Cw1 d1__n1 VSS 2.5e-15
Cw2 d1__n2 b__n4 0.5f
Cw3 d1 d1__n2 3f
Cw4 b VSS 100f
Cw5 b__n4 VDD 1.5e-13
Cw6 VDD VSS 1p
.ends
