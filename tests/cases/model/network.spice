* network in the form of its schematic with wire loads
.subckt pga_feedback vinp vinn xp xn voutp voutn range vdd vss
xr1p vinp tapp vss sky130_fd_pr__res_high_po_2p85 l=18.495
xr1n vinn tapn vss sky130_fd_pr__res_high_po_2p85 l=18.495
cwirevoutp voutp vss 20f
cwirevoutn voutn vss 20f
.ends pga_feedback
