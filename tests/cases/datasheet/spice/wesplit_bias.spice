* wesplit_bias case schematic
.subckt wesplit_bias iref en vg vdd vss
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XCT vg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=3 m=3
.ends wesplit_bias
