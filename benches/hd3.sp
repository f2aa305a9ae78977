* pga third harmonic at 500 kHz, 1 Vppd out, 12 dB range
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

; scale 1 gives 1 Vppd at the output, scale 0.5 checks the 12 dB per halving
.param frequency=500k scale=1
.param fraction={scale}
.param amplitude={62.5m * fraction}
vsourcep sp 0 dc 0.5 sin(0.5 {amplitude} {frequency})
vsourcen sn 0 dc 0.5 sin(0.5 {-amplitude} {frequency})
vrange rangedrive 0 {vdd}
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
save v(voutp) v(voutn)
tran 1n 12u 0 1n
linearize v(voutp) v(voutn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt v(voutp) v(voutn)
.endc
.end
