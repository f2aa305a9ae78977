* a wiring capacitor without its value
.subckt pga_ota xp xn vss
Cw0 xp vss
.ends pga_ota
