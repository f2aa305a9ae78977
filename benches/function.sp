* pga function: gain in both ranges across one range edge
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga_bias.spice
.include $ROOT/circuits/pga_stage1.spice
.include $ROOT/circuits/pga_stage2.spice
.include $ROOT/circuits/pga_cmfb.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

.param frequency=200k amplitude=62.5m
vsourcep sp 0 dc 0.5 sin(0.5 {amplitude} {frequency})
vsourcen sn 0 dc 0.5 sin(0.5 {-amplitude} {frequency})
vrange rangedrive 0 pwl(0 0 15u 0 15.001u {vdd})
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

.options method=gear reltol=1e-5
.control
set num_threads=1
save v(sp) v(sn) v(voutp) v(voutn)
tran 5n 30u 0 5n
linearize v(sp) v(sn) v(voutp) v(voutn)
set wr_singlescale
set wr_vecnames
wrdata function.txt v(sp) v(sn) v(voutp) v(voutn)
.endc
.end
