* pga, a small extraction of both leaves and the runs between them
.subckt pga vinp vinn voutp voutn vcm iref range ena vdd vss
Cw0 xp vss 7f
Cw1 xn vss 7.5f
Cw2 voutp vss 6f
Cw3 voutn vss 6f
Cw4 xp xota_o1p 0.5f
Cw5 xp xnetwork_tapp 0.3f
Cw6 xp xn 0.4f
Cw7 xp vcm 0.02f
Cw8 vcm vss 2f
Cw9 vinp vss 0.3f
Cw10 vinn vss 0.3f
Cw11 range vss 0.6f
Cw12 vdd vss 1f
.ends pga
