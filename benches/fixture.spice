; ramp 1 starts the supply from zero, as the startup bench does
.param ramp=0
vdd vdd 0 pwl(0 {vdd * (1 - ramp)} 1u {vdd})
vss vss 0 0
vrefsupply refsupply 0 {vdd}
iref refsupply iref dc 10u
vcm vcm 0 0.9

; source resistance, 200 ohm per side, which the gains are defined through
.param source=200
rsourcep sp vinp {source}
rsourcen sn vinn {source}

; range pin behind 1 kohm
rrange rangedrive range 1k

; next stage, 2 pF per side
cloadp voutp 0 2p
cloadn voutn 0 2p
