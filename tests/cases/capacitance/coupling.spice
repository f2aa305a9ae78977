* two mirrored nets with unequal couplings to the range lines, in the form that Magic writes
.subckt network xp xn gain0 gain12 vss
Cw0 xp gain0 0.3f
Cw1 gain0 xn 2.5e-16
Cw2 gain12 xp 0.2f
Cw3 xn gain12 0.55f
Cw4 xp vss 10f
Cw5 xn vss 1.02e-14
.ends network
