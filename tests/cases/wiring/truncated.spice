* pga, cut off before its end
.subckt pga vinp vinn voutp voutn vcm iref range ena vdd vss
Cw0 xp vss 7f
Cw1 xn vss 7.5f
