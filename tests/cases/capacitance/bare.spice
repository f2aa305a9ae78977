.subckt pair xp xn vss
X0 xp xn vss sky130_fd_pr__res_high_po_2p85 l=5.91
.ends pair
