* a small extraction with known wiring
.subckt pga_ota xp xn vss
X0 vss xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 xp vss 10e-15
Cw1 xn vss 12.5e-15
Cw2 xn xp 1e-15
Cw3 o1p vbn 3e-15
Cw4 vbn o1n 0.5e-15
Cw5 vcmfb vss 30e-15
Cw6 o1p vcmfb 2.5e-15
.ends pga_ota
