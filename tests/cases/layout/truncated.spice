* cut off before its end
.subckt pga_ota xp xn vss
Cw0 xp vss 10e-15
