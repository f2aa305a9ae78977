* pga supply current with ena low, both ranges
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

vsourcep sp 0 dc 0.5
vsourcen sn 0 dc 0.5
.param level=0
vrange rangedrive 0 {vdd * level}
venable enabledrive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

; gear, because trapezoidal integration rings by microamperes on the idle supply current
.options method=gear reltol=1e-5 abstol=1e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vsourcep) i(vsourcen) i(vcm) v(voutp) v(voutn)
foreach level 0 1
  alterparam level = $level
  reset
  tran 10n 7u 0 10n
  let supply = -i(vdd)
  let inputp = -i(vsourcep)
  let inputn = -i(vsourcen)
  let reference = -i(vcm)
  wrdata off_current_{$level}.txt supply inputp inputn reference v(voutp) v(voutn)
end
.endc
.end
