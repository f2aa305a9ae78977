* pga supply rejection for the model check, vdd to the output common mode and to the differential output, 12 dB range
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

vsourcep sp 0 dc 0.5
vsourcen sn 0 dc 0.5
vrange rangedrive 0 {vdd}
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(vdd)
alter @vdd[acmag] = 1
ac dec 1 1k 10meg
let common = (v(voutp) + v(voutn)) / 2 / v(vdd)
let differential = (v(voutp) - v(voutn)) / v(vdd)
wrdata model_supply.txt common differential
.endc
.end
