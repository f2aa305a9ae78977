* pga range-switch settling with a 200 kHz tone at 0.5 Vppd in the 12 dB range
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

; up 1 switches from 0 dB to 12 dB and up 0 back, held 1 keeps the final range throughout as the reference
.param up=1 held=0
.param initial={held * up + (1 - held) * (1 - up)}
.param frequency=200k amplitude=31.25m

; the edge starts at a peak of the tone, where the output must move furthest
.param edge=6.25u transition=2n
vsourcep sp 0 dc 0.5 sin(0.5 {amplitude} {frequency})
vsourcen sn 0 dc 0.5 sin(0.5 {-amplitude} {frequency})
vrange rangedrive 0 pwl(0 {vdd * initial} {edge} {vdd * initial} {edge + transition} {vdd * up})
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
save v(voutp) v(voutn) v(vcm)
tran 1n 20u 0 1n
linearize v(voutp) v(voutn) v(vcm)
let differential = v(voutp) - v(voutn)
let common = (v(voutp) + v(voutn)) / 2 - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata settling.txt differential common
.endc
.end
