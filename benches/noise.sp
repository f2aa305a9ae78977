* pga input-referred noise, 12 dB range, source resistors included
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

; noiseless balun from one ac source
vdrive drive 0 dc 0 ac 1
vcommon common 0 0.5
esourcep sp common drive 0 0.5
esourcen sn common drive 0 -0.5
vrange rangedrive 0 {vdd}
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(voutp, voutn) vdrive dec 40 1k 10meg 1
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
wrdata noise_parts.txt all
.endc
.end
