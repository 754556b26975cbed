* wesplit_core case schematic
.subckt wesplit_core g_p out_p out_n dnode vdd vss
XM1 out_n g_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends wesplit_core
