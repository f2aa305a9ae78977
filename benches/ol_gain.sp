* pga ota open-loop gain with the 12 dB network and 2 pF on each output
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga_feedback.spice
.include $ROOT/benches/fixture.spice

vsourcep sp 0 dc 0.5
vsourcen sn 0 dc 0.5
vrange rangedrive 0 {vdd}
venable enabledrive 0 {vdd}

xnetwork vinp vinn netp netn voutp voutn range vdd vss pga_feedback
xota xp xn voutp voutn voutp voutn vcm iref ena vdd vss pga_ota

; the network closes the loop at dc only, and the ac drive reaches the ota inputs alone
lclosep netp xp 1e9
lclosen netn xn 1e9
cdrivep drivep xp 10
cdriven driven xn 10
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac -0.5

.control
set num_threads=1
save v(xp) v(xn) v(voutp) v(voutn)
ac dec 10 0.1 1g
let input = v(xp) - v(xn)
let output = v(voutp) - v(voutn)
set wr_singlescale
set wr_vecnames
wrdata ol_gain.txt input output
.endc
.end
