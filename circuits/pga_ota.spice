.subckt pga_ota xp xn voutp voutn sensep sensen vcm iref vdd vss
xbias iref vbn vbnc vbp vbpc vbtail vbcm vdd vss pga_bias
xstage1 xp xn o1p o1n vcmfb vbtail vbn vbnc vbp vbpc vdd vss pga_stage1
xstage2 o1p o1n voutp voutn vbp vdd vss pga_stage2
xcmfb sensep sensen vcm vcmfb vbcm vdd vss pga_cmfb

; estimated wire loads
cw_vbn vbn vss 10f
cw_vbnc vbnc vss 10f
cw_vbp vbp vss 20f
cw_vbpc vbpc vss 10f
cw_vbtail vbtail vss 10f
cw_vbcm vbcm vss 10f
cw_vcmfb vcmfb vss 10f
cw_o1p o1p vss 5f
cw_o1n o1n vss 5f
.ends pga_ota
