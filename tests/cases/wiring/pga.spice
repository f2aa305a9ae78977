.subckt pga vinp vinn voutp voutn vcm iref range ena vdd vss
xota xp xn voutp voutn voutp voutn vcm iref ena vdd vss pga_ota
xnetwork vinp vinn xp xn voutp voutn range vdd vss pga_feedback
.ends pga
