.subckt pga_stage1 xp xn o1p o1n vcmfb vbtail vbn vbnc vbp vbpc vdd vss

* tail
xtail tail vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 ; 100 uA at 1 uA/um

* input pair
* xp drains into the o1n branch, so o1p rises with xp
xpair_p fold_n xp tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=40 ad=87 as=91.35 pd=611.6 ps=642.18 ; gm/id 18.3 at 50 uA, area 210 um2, body on source
xpair_n fold_p xn tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=40 ad=87 as=91.35 pd=611.6 ps=642.18 ; gm/id 18.3 at 50 uA, area 210 um2, body on source

* folding sinks
xsink_p fold_p vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; 90 uA, gm/id 7.8, long l for flicker noise
xsink_n fold_n vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; 90 uA, gm/id 7.8, long l for flicker noise

* nmos cascodes
xncas_p o1p vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 40 uA, gm/id 16
xncas_n o1n vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 40 uA, gm/id 16

* pmos cascodes
xpcas_p o1p vbpc load_p vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; 40 uA, l = 1 for output resistance
xpcas_n o1n vbpc load_n vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; 40 uA, l = 1 for output resistance

* fixed loads
xload_p load_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 20 uA, 4 um fingers as in the vbp reference
xload_n load_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 20 uA, 4 um fingers as in the vbp reference

* cmfb controlled loads
xctrl_p1 load_p vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit u at 4 uA, five per side against the two cmfb diodes
xctrl_p2 load_p vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctrl_p3 load_p vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctrl_p4 load_p vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctrl_p5 load_p vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctrl_n1 load_n vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit u at 4 uA
xctrl_n2 load_n vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctrl_n3 load_n vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctrl_n4 load_n vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctrl_n5 load_n vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pga_stage1
