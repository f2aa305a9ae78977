* pga gain, bandwidth and hd3 at one reference current and one vcm level
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

; vcm is driven here at level instead of by the fixture's source, whose node is left unused
.param level=1 common_level=0.9 frequency=500k amplitude=62.5m
vcommon commondrive 0 {common_level}
vsourcep sp 0 dc 0.5 ac 0.5 sin(0.5 {amplitude} {frequency})
vsourcen sn 0 dc 0.5 ac 0.5 180 sin(0.5 {-amplitude} {frequency})
vrange rangedrive 0 {vdd * level}
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn commondrive iref range ena vdd vss pga

.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(voutp) v(voutn) v(commondrive) i(vrefsupply)

* closed-loop response in both ranges
foreach level 0 1
  alterparam level = $level
  reset
  ac dec 40 1k 1g
  let gain = (v(voutp) - v(voutn)) / (v(sp) - v(sn))
  wrdata tolerance_ac_{$level}.txt gain
end

* hd3 at 1 Vppd out in the 12 dB range
tran 1n 12u 0 1n
linearize v(voutp) v(voutn) v(commondrive) i(vrefsupply)
let reference = -i(vrefsupply)
wrdata tolerance_tran.txt v(voutp) v(voutn) v(commondrive) reference
.endc
.end
