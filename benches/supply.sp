* pga supply current with ena high, both ranges
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

.param level=0
vsourcep sp 0 dc 0.5
vsourcen sn 0 dc 0.5
vrange rangedrive 0 {vdd * level}
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

.options method=gear reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vrefsupply)
foreach level 0 1
  alterparam level = $level
  reset
  tran 10n 10u 0 10n
  let supply = -i(vdd)
  let reference = -i(vrefsupply)
  wrdata supply_{$level}.txt supply reference
end
.endc
.end
