.subckt pga_ota xp xn voutp voutn sensep sensen vcm iref vdd vss
xbias iref vbn vbnc vbp vbpc vbtail vbcm vdd vss pga_bias
xstage1 xp xn o1p o1n vcmfb vbtail vbn vbnc vbp vbpc vdd vss pga_stage1
xstage2 o1p o1n voutp voutn vbp vdd vss pga_stage2
xcmfb sensep sensen vcm vcmfb vbcm vdd vss pga_cmfb
.ends pga_ota
