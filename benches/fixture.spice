; ramp 1 starts the supply and the reference from zero, as the startup bench does
.param ramp=0 reference=10u
vdd vdd 0 pwl(0 {vdd * (1 - ramp)} 1u {vdd})
vss vss 0 0
vrefsupply refsupply 0 pwl(0 {vdd * (1 - ramp)} 1u {vdd})
iref refsupply iref dc {reference}
vcm vcm 0 0.9

; The reference's output needs 0.2 V of headroom, so bcompliance hands back the share of iref that a low
; reference supply cannot deliver. It carries nothing once the supply is up.
bcompliance iref refsupply i = {reference} * (1 - min(1, max(0, (v(refsupply) - v(iref)) / 0.2)))

; source resistance, 200 ohm per side, which the gains are defined through
.param source=200
rsourcep sp vinp {source}
rsourcen sn vinn {source}

; range and enable pins behind 1 kohm each
rrange rangedrive range 1k
renable enabledrive ena 1k

; next stage, 2 pF per side
cloadp voutp 0 2p
cloadn voutn 0 2p
