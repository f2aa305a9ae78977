* a matched pair with unequal loads, in the form that Magic writes
.subckt pair xp xn a b vss
X0 a xp vss sky130_fd_pr__res_high_po_2p85 l=5.91
Cw0 xp a 2e-15
Cw1 xp xn 1.5f
Cw2 xn b 3e-15
Cw3 xn vss 0.0005p
.ends pair
