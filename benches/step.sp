* pga large steps: slew in the 0 dB range and recovery from a 1 V differential overload in the 12 dB range
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

; differential input held at first, then second from 2 us and third from 4 us
.param level=0 first=0.8 second=-0.8 third=0.8
vsourcep sp 0 pwl(0 {0.5 + first / 2} 2u {0.5 + first / 2} 2.001u {0.5 + second / 2} 4u {0.5 + second / 2} 4.001u {0.5 + third / 2})
vsourcen sn 0 pwl(0 {0.5 - first / 2} 2u {0.5 - first / 2} 2.001u {0.5 - second / 2} 4u {0.5 - second / 2} 4.001u {0.5 - third / 2})
vrange rangedrive 0 {vdd * level}
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

.options method=gear reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(voutp) v(voutn)

* slew, 0 dB range, 1.6 V differential output steps both ways
tran 0.5n 6u 0 0.5n
wrdata step_slew.txt v(sp) v(sn) v(voutp) v(voutn)

* overload, 12 dB range, released to zero
alterparam level = 1
alterparam first = 1
alterparam second = 0
alterparam third = 0
reset
tran 0.5n 4u 0 0.5n
wrdata step_overload.txt v(sp) v(sn) v(voutp) v(voutn)
.endc
.end
