* pga_ota stage 2 transfer for the model fit, traced by slow ramps out to the rails with the loop closed by the 12 dB network
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga_feedback.spice
.include $ROOT/benches/fixture.spice

; the drive holds at zero for the quiescent levels, then ramps up, down and back to zero, so that each output level
; is passed once in each direction and the capacitive currents cancel in the fit; 0.5 V drives both outputs into the rails
.param rload=1e12 inject=0
vdrive drive 0 pwl(0 0 10u 0 110u 0.5 310u -0.5 410u 0)
bsourcep sp 0 v = 0.5 + v(drive) / 2
bsourcen sn 0 v = 0.5 - v(drive) / 2
vrange rangedrive 0 {vdd}
venable enabledrive 0 {vdd}

xnetwork vinp vinn xp xn voutp voutn range vdd vss pga_feedback
xota xp xn corep coren corep coren vcm iref ena vdd vss pga_ota

; the current that the core drives into its loads, sense resistors excluded
voutmeasp corep voutp 0
voutmeasn coren voutn 0

; an added load, and a current pushed into each output, move the stage 2 operating points off the line of the network load
rloadp voutp vcm {rload}
rloadn voutn vcm {rload}
iinjectp 0 voutp {inject}
iinjectn 0 voutn {-inject}

.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) v(xota.o1p) v(xota.o1n) v(corep) v(coren) i(voutmeasp) i(voutmeasn) i(vdd) v(iref) i(vrefsupply) v(vdd) v(vss)
foreach load 1e12 4e3
  foreach inject -40e-6 0 40e-6
    alterparam rload = $load
    alterparam inject = $inject
    reset
    tran 200n 410u 0 200n
    let o1p = v(xota.o1p)
    let o1n = v(xota.o1n)
    let outp = v(corep)
    let outn = v(coren)
    let ip = i(voutmeasp)
    let in = i(voutmeasn)
    let supply = -i(vdd)
    let reference = v(iref)
    let reference_current = -i(vrefsupply)
    let high_rail = v(vdd)
    let low_rail = v(vss)
    wrdata model_dc_{$load}_{$inject}.txt drive o1p o1n outp outn ip in supply reference reference_current high_rail low_rail
  end
end
.endc
.end
