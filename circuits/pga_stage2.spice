.subckt pga_stage2 o1p o1n voutp voutn vbp enb vdd vss

* common-source devices
xmnp voutp o1p vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; gm/id 7.5 at 400 uA, l 1 for gain and hd3
xmnn voutn o1n vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; gm/id 7.5 at 400 uA, l 1 for gain and hd3

* current-source loads
* Keep 4 um fingers so that the load matches the vbp reference finger width. Wider fingers lose about 10 % of the current at the same vbp.
xmpp voutp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 ; 400 uA at 2.5 uA/um
xmpn voutn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 ; 400 uA at 2.5 uA/um

* miller compensation
* The bottom plate of each cap is placed on the output, where its parasitic only adds to the load.
xrzp o1p zp vss sky130_fd_pr__res_high_po_1p41 l=4 ; 1.2 kohm, its left-half-plane zero wins back the phase of the drawn fold and input wiring
xccp zp voutp sky130_fd_pr__cap_mim_m3_1 w=28 l=28 ; 1.6 pF, 73 MHz unity gain with gm1 of 0.82 mS
xrzn o1n zn vss sky130_fd_pr__res_high_po_1p41 l=4 ; 1.2 kohm, its left-half-plane zero wins back the phase of the drawn fold and input wiring
xccn zn voutn sky130_fd_pr__cap_mim_m3_1 w=28 l=28 ; 1.6 pF, 73 MHz unity gain with gm1 of 0.82 mS

* off rails
xoff_p o1p enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, so o1p gains well under 1 fF
xoff_n o1n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, as xoff_p
.ends pga_stage2
