.subckt pga_bias iref ena enb vbn vbnc vbp vbpc vbtail vbcm vdd vss

* enable
xinv_p enb ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives only the nmos off devices
xinv_n enb ena vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; l 0.5 for low leakage while ena is low
xshunt_iref iref enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds iref under 15 mV at 10 uA, far below the master's threshold

* master and nmos pulls
xmaster iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 10 uA, 4 um fingers shared with every pull
xpull_tail vbtail iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 10 uA
xpull_load vbp iref vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; 30 uA
xpull_pcas vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 5 uA

* tail reference
xtail_ref vbtail vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 1 uA/um as in the tail, area 20 um2

* load reference
* Every vbp load must use 4 um fingers like xload_ref. At the same vbp a 2 um finger carries about 10 % more current per um.
xload_ref load_ref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; 2.5 uA/um, area 12 um2
xload_cas vbp vbpc load_ref vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 ; same density as the stage 1 cascodes, so load_ref tracks their sources

* pmos cascode bias
xpcas_diode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; puts the loads at about 0.45 V vsd

* pmos sources
xsrc_sink vbn vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; 15 uA
xsrc_ncas vbnc vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA
xsrc_cm vbcm vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=7.25 l=2 nf=1 ad=2.1025 as=2.1025 pd=15.08 ps=15.08 ; 7 uA, a single 7 um finger runs about 3 % low against the 5 um reference fingers

* sink reference
xsink_ref sink_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 1.875 uA/um in 4 um fingers as in the sinks, area 32 um2
xsink_cas vbn vbnc sink_ref vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; same density as the stage 1 cascodes, so sink_ref tracks the folding nodes

* nmos cascode bias
xncas_diode vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; puts the folding nodes at about 0.31 V

* cmfb tail reference
xcm_ref vbcm vbcm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cmfb tail unit at 7 uA

* off rails
* vbpc and vbnc must be released no later than vbp and vbn. vbp falls about twice as fast as vbpc, and with
* xload_cas still off the loop through xload_ref is open, so vbp would run to vss and turn every stage 2 load hard on.
xoff_tail vbtail ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, the line carries no current once iref is shunted
xoff_load vbp ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, as xoff_tail
xoff_pcas vbpc ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, as xoff_tail
xoff_sink vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, as xoff_tail
xoff_ncas vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, as xoff_tail
xoff_cm vbcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, as xoff_tail
.ends pga_bias
