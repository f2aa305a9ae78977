* pga closed-loop output impedance, both ranges
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

.param level=0
vsourcep sp 0 dc 0.5
vsourcen sn 0 dc 0.5
vrange rangedrive 0 {vdd * level}
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

; a differential test current into the outputs, beside the 2 pF loads
itestp 0 voutp dc 0 ac 1
itestn 0 voutn dc 0 ac 1 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn)
foreach level 0 1
  alterparam level = $level
  reset
  ac dec 10 1k 10meg
  let differential = v(voutp) - v(voutn)
  wrdata output_impedance_{$level}.txt differential
end
.endc
.end
