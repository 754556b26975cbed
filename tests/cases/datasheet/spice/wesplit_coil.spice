* wesplit_coil.spice, datasheet test case

.subckt wesplit_coil a b l=1n q=10
L1 a mid {l}
R1 mid b 1
.ends wesplit_coil
