.subckt pga_ota xp xn voutp voutn sensep sensen vcm iref ena vdd vss
xbias iref ena enb vbn vbnc vbp vbpc vbtail vbcm vdd vss pga_bias
xstage1 xp xn o1p o1n vcmfb vbtail vbn vbnc vbp vbpc vdd vss pga_stage1
xstage2 o1p o1n voutp voutn vbp enb vdd vss pga_stage2
xcmfb sensep sensen vcm vcmfb vbcm ena vdd vss pga_cmfb
.ends pga_ota
