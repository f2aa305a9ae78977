* pga_ota, a small extraction
.subckt pga_ota xp xn voutp voutn sensep sensen vcm iref ena vdd vss
Cw0 xp vss 2f
Cw1 xn vss 2f
Cw2 voutp sensep 1f
Cw3 sensep vss 0.5f
Cw4 voutp vss 3f
Cw5 voutn vss 3f
Cw6 sensen vss 0.5f
Cw7 xp o1p 0.2f
.ends pga_ota
