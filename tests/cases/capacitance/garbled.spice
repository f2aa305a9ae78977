.subckt pair xp xn vss
Cw0 xp vss 2e-15
Cw1 xn vss two
.ends pair
