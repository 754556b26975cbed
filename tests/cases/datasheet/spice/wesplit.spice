* wesplit.spice, datasheet test case

.param l_in   = 10n
.param l_tail = 24.5n
.param q_coil = 10
.param r_gate = {rp1*4}

.subckt wesplit rf_in out_p out_n en iref vdd vss
XINPUT rf_in rf_x g_p g_n vg vss wesplit_input
XLIN rf_x g_p wesplit_coil l={l_in} q={q_coil}
XAMP g_p g_n out_p out_n vdd vss wesplit_amp
XBIAS iref en vg vdd vss wesplit_bias
.ends wesplit

.subckt wesplit_amp g_p g_n out_p out_n vdd vss
XCORE g_p g_n out_p out_n tail_x vdd vss wesplit_core
XLTAIL tail_x vss wesplit_coil l={l_tail} q={q_coil}
XCF vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=4 m=4
.ends wesplit_amp
