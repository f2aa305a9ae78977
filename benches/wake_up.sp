* pga wake-up from the enable edge, both ranges, a range edge while off and a supply ramp while off
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

; the input gives 0.5 V differential out in the range that holds when ena rises
.param level=0 initial=0 gain={level > 0.5 ? 4 : 1} drive={0.5 / gain}
vsourcep sp 0 dc {0.5 + drive / 2}
vsourcen sn 0 dc {0.5 - drive / 2}
vrange rangedrive 0 pwl(0 {vdd * initial} 1u {vdd * initial} 1.001u {vdd * level})
venable enabledrive 0 pwl(0 0 2u 0 2.001u {vdd})

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

.options method=gear reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(vcm) i(vdd)

* both ranges
alterparam level = 0
alterparam initial = 0
reset
tran 1n 6u 0 2n
let supply = -i(vdd)
wrdata wake_up_0db.txt v(voutp) v(voutn) v(vcm) supply
alterparam level = 1
alterparam initial = 1
reset
tran 1n 6u 0 2n
let supply = -i(vdd)
wrdata wake_up_12db.txt v(voutp) v(voutn) v(vcm) supply

* range switched from 0 dB to 12 dB while off
alterparam initial = 0
reset
tran 1n 6u 0 2n
let supply = -i(vdd)
wrdata wake_up_range.txt v(voutp) v(voutn) v(vcm) supply

* supply and reference ramped while off
alterparam level = 0
alterparam ramp = 1
reset
tran 1n 6u 0 2n
let supply = -i(vdd)
wrdata wake_up_ramp.txt v(voutp) v(voutn) v(vcm) supply
.endc
.end
