* pga two-tone third-order intermodulation about 500 kHz
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

; output_vppd is the peak-to-peak differential of the two-tone output, each tone at half of it
; range_db 12 drives the range pin high, 0 drives it low
.param output_vppd=1 spacing=20k range_db=12 stop=120u
.param centre=500k
.param lower={centre - spacing / 2} upper={centre + spacing / 2}
.param gain={range_db > 6 ? 4 : 1}
.param amplitude={output_vppd / 8 / gain}
vlowerp sp tonep dc 0 sin(0 {amplitude} {lower})
vupperp tonep 0 dc 0.5 sin(0.5 {amplitude} {upper})
vlowern sn tonen dc 0 sin(0 {-amplitude} {lower})
vuppern tonen 0 dc 0.5 sin(0.5 {-amplitude} {upper})
vrange rangedrive 0 {range_db > 6 ? vdd : 0}
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15
.tran 1n {stop} 0 1n
.control
set num_threads=1
save v(voutp) v(voutn)
run
linearize v(voutp) v(voutn)
set wr_singlescale
set wr_vecnames
wrdata im3.txt v(voutp) v(voutn)
.endc
.end
