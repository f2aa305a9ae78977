* pga_feedback, a small extraction
.subckt pga_feedback vinp vinn xp xn voutp voutn range vdd vss
Cw0 xp vss 1f
Cw1 xn vss 1f
Cw2 voutp vss 2f
Cw3 voutn vss 2f
Cw4 xp tapp 0.3f
Cw5 vinp vss 0.2f
Cw6 vinn vss 0.2f
Cw7 range vss 0.1f
Cw8 vdd vss 1f
.ends pga_feedback
