* ------------------------------------------------------------------------------
* wesplit_coil.spice
* Lumped coil with a fixed Q at 2.44 GHz
* ------------------------------------------------------------------------------
* The loss is a series resistor of wL/q at 2.44 GHz, so the coil also drops
* the DC current that it carries.

.subckt wesplit_coil a b l=1n q=10
.param rloss = {2*3.14159265*2.44e9*l/q}
L1 a mid {l}
R1 mid b {rloss}
.ends wesplit_coil
