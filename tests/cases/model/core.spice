* output node of a core in the form of its extraction, for the capacitance reader
.subckt pga_ota xp xn voutp voutn sensep sensen vcm iref vdd vss
X0 voutp o1p vss vss sky130_fd_pr__nfet_01v8 ad=0.84 pd=6.28 as=1.59 ps=12.53 w=6 l=1
X1 voutn o1n vss vss sky130_fd_pr__nfet_01v8 ad=0.84 pd=6.28 as=1.59 ps=12.53 w=6 l=1
X2 zp voutp sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X3 voutn zn sky130_fd_pr__cap_mim_m3_1 l=28 w=28
C0 voutp vss 30f
C1 voutp o1p 9.6e-15
C2 zp voutp 6.9e-14
C3 voutp voutn 5f
C4 vss voutn 4e-14
C5 voutn vdd 10f
C6 zn voutn 69f
C7 o1n voutn 9.6f
C8 o1p vss 31f
.ends
