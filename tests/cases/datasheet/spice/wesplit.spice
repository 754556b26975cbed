* wesplit case top level
.param l_in  = 2.5n
.param l_drn = 5n
.param q_coil = 10

.subckt wesplit rf_in out_p out_n en iref vdd vss
XMATCH rf_in g_p vg vss wesplit_match
XAMP g_p out_p out_n vdd vss wesplit_amp
XBIAS iref en vg vdd vss wesplit_bias
.ends wesplit

.subckt wesplit_match rf_in g_p vg vss
XINPUT rf_in rf_x g_p vg vss wesplit_input
XLIN rf_x g_p vss wesplit_coil l={l_in} q={q_coil} cw=1
.ends wesplit_match

.subckt wesplit_amp g_p out_p out_n vdd vss
XCORE g_p out_p out_n dnode vdd vss wesplit_core
XLDRN vdd dnode vss wesplit_coil l={l_drn} q={q_coil} cw=1
XRF vdd vdd_f vss sky130_fd_pr__res_high_po w=5.73 l=0.48 mult=5 m=5
XCF vdd_f vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=4 m=4
.ends wesplit_amp
