* pga_ota step response, unbiased outputs and outputs with ena low for the model fit, in the 12 dB loop
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga_feedback.spice
.include $ROOT/benches/fixture.spice

; the input steps by 0.3 V differential in 1 ns at 50 ns, which the 12 dB range makes 1.2 V at the output
.param step=0.3 edge=50n enable=1
vsourcep sp 0 pwl(0 0.5 {edge} 0.5 {edge + 1n} {0.5 + step / 2})
vsourcen sn 0 pwl(0 0.5 {edge} 0.5 {edge + 1n} {0.5 - step / 2})
vrange rangedrive 0 {vdd}
venable enabledrive 0 {vdd * enable}

xnetwork vinp vinn xp xn voutp voutn range vdd vss pga_feedback
xota xp xn corep coren corep coren vcm iref ena vdd vss pga_ota

; the current that the core drives into its loads
voutmeasp corep voutp 0
voutmeasn coren voutn 0

.options method=gear reltol=1e-5 abstol=1e-14
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(corep) v(coren) i(voutmeasp) i(voutmeasn) i(vdd)

* step
tran 0.1n 400n 0 0.2n
let differential = v(corep) - v(coren)
let common = (v(corep) + v(coren)) / 2
wrdata model_tran_step.txt differential common

* no current into iref, ena high, held at the input's rest level
alterparam step = 0
alterparam reference = 0
reset
tran 10n 1u 0 10n
let outp = v(corep)
let outn = v(coren)
let ip = i(voutmeasp)
let in = i(voutmeasn)
let supply = -i(vdd)
wrdata model_tran_idle.txt outp outn ip in supply

* ena low after the step, so that only the sense resistors of the core join the outputs
alterparam step = 0.3
alterparam reference = 10u
alterparam enable = 0
reset
tran 10n 1u 0 10n
let outp = v(corep)
let outn = v(coren)
let ip = i(voutmeasp)
let in = i(voutmeasn)
let supply = -i(vdd)
wrdata model_tran_off.txt outp outn ip in supply
.endc
.end
