* pga output common mode against vcm, both ranges, settled from a transient
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

vsourcep sp 0 dc 0.5
vsourcen sn 0 dc 0.5
vrange rangedrive 0 pwl(0 0 10u 0 10.001u {vdd})

xdut vinp vinn voutp voutn vcm iref range vdd vss pga

.control
set num_threads=1
save v(voutp) v(voutn) v(vcm) v(xdut.xota.vcmfb) v(xdut.xota.xcmfb.load) v(xdut.xota.xcmfb.tail)
save @m.xdut.xota.xstage1.xctrl_p1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xstage1.xctrl_p2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xstage1.xctrl_p3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xstage1.xctrl_p4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xstage1.xctrl_p5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xstage1.xctrl_n1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xstage1.xctrl_n2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xstage1.xctrl_n3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xstage1.xctrl_n4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xstage1.xctrl_n5.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 20u
let common = (v(voutp) + v(voutn)) / 2 - v(vcm)
let sense_vds = v(xdut.xota.vcmfb) - v(xdut.xota.xcmfb.tail)
let reference_vds = v(xdut.xota.xcmfb.load) - v(xdut.xota.xcmfb.tail)
let controlled = abs(@m.xdut.xota.xstage1.xctrl_p1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xota.xstage1.xctrl_p2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xota.xstage1.xctrl_p3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xota.xstage1.xctrl_p4.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xota.xstage1.xctrl_p5.msky130_fd_pr__pfet_01v8_lvt[id])
set wr_singlescale
set wr_vecnames
wrdata vocm.txt common sense_vds reference_vds controlled
.endc
.end
