* pga output common mode against vcm and differential offset, both ranges, settled from a transient
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/benches/fixture.spice

vsourcep sp 0 dc 0.5
vsourcen sn 0 dc 0.5
vrange rangedrive 0 pwl(0 0 10u 0 10.001u {vdd})
venable enabledrive 0 {vdd}

; ota at the top level, where its inner nets keep their names in an extracted netlist
; The mismatch draws follow the instance order. Keep xota ahead of xnetwork, as in pga, to repeat its samples.
xota xp xn voutp voutn voutp voutn vcm iref ena vdd vss pga_ota
xnetwork vinp vinn xp xn voutp voutn range vdd vss pga_feedback

.control
set num_threads=1
save v(voutp) v(voutn) v(vcm) v(xota.vcmfb) v(xota.xcmfb.load) v(xota.xcmfb.tail)
tran 10n 20u
let common = (v(voutp) + v(voutn)) / 2 - v(vcm)
let differential = v(voutp) - v(voutn)
let sense_vds = v(xota.vcmfb) - v(xota.xcmfb.tail)
let reference_vds = v(xota.xcmfb.load) - v(xota.xcmfb.tail)
set wr_singlescale
set wr_vecnames
wrdata vocm.txt common differential sense_vds reference_vds
.endc
.end
