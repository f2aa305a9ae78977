* pga supply power, 12 dB range, idle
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
save v(vdd) i(vdd) v(refsupply) i(vrefsupply)
tran 10n 10u
let power = -(v(vdd) * i(vdd) + v(refsupply) * i(vrefsupply))
meas tran supply_w avg power from=5u to=10u
let supply_mw = 1e3 * supply_w
print supply_mw
.endc
.end
