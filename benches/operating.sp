* pga operating point of every signal-path mos, both ranges, settled from a transient
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

vsourcep sp 0 dc 0.5
vsourcen sn 0 dc 0.5
.param level=0
vrange rangedrive 0 {vdd * level}
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga
.include $ROOT/benches/operating_devices.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 0 1
  alterparam level = $level
  reset
  tran 10n 10u
  wrdata operating_{$level}.txt all
end
.endc
.end
