* wesplit_bias.spice, datasheet test case

.subckt wesplit_bias iref en vg vdd vss
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends wesplit_bias
