* wesplit_input
.subckt wesplit_input rf_in rf_x g_p vg vss
XCIN rf_in rf_x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2
XRTERM vg g_p vss sky130_fd_pr__res_high_po w=5.73 l=11.5
XCSH g_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
CWGP g_p vss 10f
.ends wesplit_input
