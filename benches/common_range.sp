* pga input common-mode range: gain in both ranges and hd3 at the hd3 condition, at one input common mode
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

.param common=0.5 frequency=500k amplitude=62.5m level=1
vsourcep sp 0 dc {common} ac 0.5 sin({common} {amplitude} {frequency})
vsourcen sn 0 dc {common} ac 0.5 180 sin({common} {-amplitude} {frequency})
vrange rangedrive 0 {vdd * level}
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(voutp) v(voutn)

* small-signal gain in both ranges
foreach level 0 1
  alterparam level = $level
  reset
  ac lin 1 10k 10k
  let gain = (v(voutp) - v(voutn)) / (v(sp) - v(sn))
  wrdata common_range_ac_{$level}.txt gain
end

* hd3 at 1 Vppd out in the 12 dB range
tran 1n 12u 0 1n
linearize v(sp) v(sn) v(voutp) v(voutn)
let common = (v(sp) + v(sn)) / 2
wrdata common_range_tran.txt v(voutp) v(voutn) common
.endc
.end
