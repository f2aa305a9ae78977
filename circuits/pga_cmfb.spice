.subckt pga_cmfb voutp voutn vcm vcmfb vbcm ena vdd vss

* output common-mode sense
xrsp voutp sense vss sky130_fd_pr__res_high_po_0p69 l=105 ; 50 kohm, light load beside the 10 kohm feedback
xrsn voutn sense vss sky130_fd_pr__res_high_po_0p69 l=105 ; 50 kohm, light load beside the 10 kohm feedback
xcsp sense voutp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 ; 200 fF, zero near the common-mode crossover
xcsn sense voutn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 ; 200 fF, zero near the common-mode crossover

* error pair, small side
xmsense1 vcmfb sense tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 4 uA, gm/id 23 in weak inversion for gcm above 0.3 mS
xmsense2 vcmfb sense tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* error pair, large side
* The large side repeats the small-side unit six times over to keep the 1 to 6 split at equal current density.
xmref1 load vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 4 uA unit
xmref2 load vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmref3 load vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmref4 load vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmref5 load vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmref6 load vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmref7 load vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmref8 load vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmref9 load vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmref10 load vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmref11 load vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmref12 load vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* diode loads
xmcmfb1 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two units u at 4 uA, l 0.5 keeps the vcmfb pole above the common-mode crossover
xmcmfb2 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit u, matches the small-side drain voltage
xmload2 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload3 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload4 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload5 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload6 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload7 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload8 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload9 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload10 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload11 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload12 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
xmtail1 tail vbcm vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; 7.3 uA, vbcm unit widened 10 % for the lower drain voltage
xmtail2 tail vbcm vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
xmtail3 tail vbcm vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
xmtail4 tail vbcm vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
xmtail5 tail vbcm vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
xmtail6 tail vbcm vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
xmtail7 tail vbcm vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
xmtail8 tail vbcm vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38

* off rail
xoff_cmfb vcmfb ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, as vcmfb sets a pole of the common-mode loop
.ends pga_cmfb
