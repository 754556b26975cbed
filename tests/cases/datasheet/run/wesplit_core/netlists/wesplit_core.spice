* wesplit_core, extracted by Magic
.subckt wesplit_core g_p out_p out_n dnode vdd vss
X0 out_n g_p vss vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
.ends
