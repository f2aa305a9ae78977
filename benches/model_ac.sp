* pga_ota open-loop response for the model fit, differential mode, common mode and supply
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga_feedback.spice
.include $ROOT/benches/fixture.spice

.param differential=0 common=0 output=0
vsourcep sp 0 dc 0.5
vsourcen sn 0 dc 0.5
vrange rangedrive 0 {vdd}
venable enabledrive 0 {vdd}

xnetwork vinp vinn netp netn voutp voutn range vdd vss pga_feedback
xota xp xn corep coren corep coren vcmcore iref ena vdd vss pga_ota

; the network closes the loop at dc only, and the ac drive reaches the core inputs alone
lclosep netp xp 1e9
lclosen netn xn 1e9
cdrivep drivep inp 10
cdriven driven inn 10
vinmeasp inp xp 0
vinmeasn inn xn 0
vdrivep drivep 0 dc 0 ac {differential / 2}
vdriven driven 0 dc 0 ac {-differential / 2}
vcmdrive vcmcore vcm dc 0 ac {common}

; a differential current pushed into the outputs gives the output impedance of the core and the miller coupling back to stage 1
ioutdrivep 0 voutp dc 0 ac {output / 2}
ioutdriven 0 voutn dc 0 ac {-output / 2}

; the current that the core drives into its loads, sense resistors excluded
voutmeasp corep voutp 0
voutmeasn coren voutn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xp) v(xn) v(xota.o1p) v(xota.o1n) v(corep) v(coren) v(vcmcore) v(vcm) v(vdd) i(voutmeasp) i(voutmeasn) i(vinmeasp) i(vinmeasn)
foreach drive differential common output
  alterparam differential = 0
  alterparam common = 0
  alterparam output = 0
  alterparam $drive = 1
  reset
  ac dec 20 1 1g
  let o1p = v(xota.o1p)
  let o1n = v(xota.o1n)
  let outp = v(corep)
  let outn = v(coren)
  let reference = v(vcmcore) - v(vcm)
  let ip = i(voutmeasp)
  let in = i(voutmeasn)
  let inputp = i(vinmeasp)
  let inputn = i(vinmeasn)
  wrdata model_ac_{$drive}.txt xp xn o1p o1n outp outn reference ip in inputp inputn
end

* supply, with every other drive off
alterparam differential = 0
alterparam common = 0
alterparam output = 0
reset
alter @vdd[acmag] = 1
ac dec 20 1 1g
let o1p = v(xota.o1p)
let o1n = v(xota.o1n)
let outp = v(corep)
let outn = v(coren)
let reference = v(vdd)
let ip = i(voutmeasp)
let in = i(voutmeasn)
let inputp = i(vinmeasp)
let inputn = i(vinmeasn)
wrdata model_ac_supply.txt xp xn o1p o1n outp outn reference ip in inputp inputn
.endc
.end
