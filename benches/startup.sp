* pga start-up: supply ramp in both ranges, outputs released from each rail
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

vsourcep sp 0 dc 0.5
vsourcen sn 0 dc 0.5
.param level=0 force=0 forcelevel=0
vrange rangedrive 0 {vdd * level}
venable enabledrive 0 pwl(0 {vdd * (1 - ramp)} 1u {vdd})

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga
.save v(voutp) v(voutn) v(vcm)

; outputs held at a rail until 100 ns where force is 1
.model release sw vt=0.5 vh=0.1 ron=10 roff=1e12
vforce forcerail 0 {vdd * forcelevel}
vhold hold 0 pwl(0 {force} 100n {force} 101n 0)
sholdp voutp forcerail hold 0 release
sholdn voutn forcerail hold 0 release

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam ramp = 1
alterparam level = 0
reset
tran 5n 12u
wrdata startup_ramp_0db.txt v(voutp) v(voutn) v(vcm)
alterparam level = 1
reset
tran 5n 12u
wrdata startup_ramp_12db.txt v(voutp) v(voutn) v(vcm)
alterparam ramp = 0
alterparam level = 0
alterparam force = 1
alterparam forcelevel = 1
reset
tran 5n 12u
wrdata startup_vdd_0db.txt v(voutp) v(voutn) v(vcm)
alterparam forcelevel = 0
reset
tran 5n 12u
wrdata startup_vss_0db.txt v(voutp) v(voutn) v(vcm)
.endc
.end
