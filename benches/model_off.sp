* pga_ota off states for the model fit and check, iref at zero with ena high and ena low, in the 12 dB loop
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga_feedback.spice
.include $ROOT/benches/fixture.spice

.param enable=1
vsourcep sp 0 dc 0.5 ac 0.5
vsourcen sn 0 dc 0.5 ac -0.5
vrange rangedrive 0 {vdd}
venable enabledrive 0 {vdd * enable}

xnetwork vinp vinn xp xn voutp voutn range vdd vss pga_feedback
xota xp xn corep coren corep coren vcm iref ena vdd vss pga_ota

; the current that the core drives into its loads
voutmeasp corep voutp 0
voutmeasn coren voutn 0

; gear, because trapezoidal integration rings on the idle supply current
.options method=gear reltol=1e-5 abstol=1e-14
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(corep) v(coren) i(voutmeasp) i(voutmeasn) i(vdd)
* running, for the gain in the loop
alterparam reference = 10u
alterparam enable = 1
reset
tran 10n 2u 0 10n
let outp = v(corep)
let outn = v(coren)
let ip = i(voutmeasp)
let in = i(voutmeasn)
let supply = -i(vdd)
wrdata model_off_on.txt outp outn ip in supply
ac lin 1 1k 1k
let gain = (v(corep) - v(coren)) / (v(sp) - v(sn))
wrdata model_off_on_gain.txt gain

* no current into iref, ena high
alterparam reference = 0
alterparam enable = 1
reset
tran 10n 2u 0 10n
let outp = v(corep)
let outn = v(coren)
let ip = i(voutmeasp)
let in = i(voutmeasn)
let supply = -i(vdd)
wrdata model_off_reference.txt outp outn ip in supply
ac lin 1 1k 1k
let gain = (v(corep) - v(coren)) / (v(sp) - v(sn))
wrdata model_off_reference_gain.txt gain

* ena low
alterparam reference = 10u
alterparam enable = 0
reset
tran 10n 2u 0 10n
let outp = v(corep)
let outn = v(coren)
let ip = i(voutmeasp)
let in = i(voutmeasn)
let supply = -i(vdd)
wrdata model_off_enable.txt outp outn ip in supply
ac lin 1 1k 1k
let gain = (v(corep) - v(coren)) / (v(sp) - v(sn))
wrdata model_off_enable_gain.txt gain
.endc
.end
