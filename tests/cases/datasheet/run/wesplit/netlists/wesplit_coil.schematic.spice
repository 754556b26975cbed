* wesplit_coil
.subckt wesplit_coil a b sub l=1n q=10 cw=1
L1 a b {l}
.ends wesplit_coil
