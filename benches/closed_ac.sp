* pga closed-loop response, both ranges
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

.param level=0
vsourcep sp 0 dc 0.5 ac 0.5
vsourcen sn 0 dc 0.5 ac 0.5 180
vrange rangedrive 0 {vdd * level}
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(voutp) v(voutn)
foreach level 0 1
  alterparam level = $level
  reset
  ac dec 40 1k 1g
  let gain = (v(voutp) - v(voutn)) / (v(sp) - v(sn))
  wrdata closed_ac_{$level}.txt gain
end
.endc
.end
