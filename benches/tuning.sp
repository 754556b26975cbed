wesplit tuning: common-node admittances of both pairs
* ------------------------------------------------------------------------------
* tuning.sp
* Common-node admittances against -Z21odd/2
* ------------------------------------------------------------------------------
* The pair devices are copied at the operating point of the whole circuit.
* The copies' sizes must follow wesplit_stage1 and wesplit_stage2.

.include benches/fixture.spice

.param vg_dc=1.5 vtail_dc=0.6 vdrain_dc=1.35 vbt_dc=1.0 vdnode_dc=1.6 vsrc_dc=0.5

* ==============================================================================
* Supply, enable and quiet source
* ==============================================================================
VDD   vdd   0 {vdd}
VEN   en    0 {vdd}
VS src   0 dc 0
RS src rf_in 50

* ==============================================================================
* Odd-mode half of stage 1
* ==============================================================================
* copy of M1, gate port 1, drain port 2, source grounded
XQ1 q1d q1g q1s 0 sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48
+ ad=27.84 as=27.84 pd=219.84 ps=219.84
VQ1G q1g 0 dc {vg_dc} ac 0 portnum 1 z0 50
VQ1D q1d 0 dc {vdrain_dc} ac 0 portnum 2 z0 50
VQ1S q1s 0 dc {vtail_dc}

* ==============================================================================
* Odd-mode half of stage 2
* ==============================================================================
* copy of Mf1, gate port 3, source port 4, drain grounded
XQF qfd qfg qfs 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8
+ ad=9.28 as=9.28 pd=68.64 ps=68.64
VQFG qfg 0 dc {vdrain_dc} ac 0 portnum 3 z0 50
VQFS qfs 0 dc {vsrc_dc} ac 0 portnum 4 z0 50
VQFD qfd 0 dc {vdnode_dc}

* ==============================================================================
* Tail sink and both elements
* ==============================================================================
* copy of Mt
XQT qt qtg 0 0 sky130_fd_pr__nfet_01v8 w=300 l=1 nf=60
+ ad=43.5 as=43.5 pd=334.8 ps=334.8
VQT qt 0 dc {vtail_dc} ac 1
VQTG qtg 0 dc {vbt_dc}
* copy of C_tune, and of C_blk with the tail's two spirals
XET e1 0 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
XEC e1 e2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2
XEL1 e2 e3 0 wesplit_coil l={l_tail} q={q_coil} cw={c_wind}
XEL2 e3 0 0 wesplit_coil l={l_tail} q={q_coil} cw={c_wind}
VE e1 0 dc 0 ac 1
* copy of C_drn and the drain coil, both returned to vdd_drn
XDC d1 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=22
XDL d1 0 0 wesplit_coil l={l_drn} q={q_coil} cw={c_wind}
VD d1 0 dc 0 ac 1

.control
op
let vg_op    = v(xdut.g_p)
let vtail_op = v(xdut.xamp.xcore.tail)
let vd_op    = v(xdut.xamp.xcore.d_p)
let vbt_op   = v(xdut.vb_tail)
let vdn_op   = v(xdut.xamp.dnode)
let vsrc_op  = v(xdut.xamp.xcore.src_p)
alterparam vg_dc = $&vg_op
alterparam vtail_dc = $&vtail_op
alterparam vdrain_dc = $&vd_op
alterparam vbt_dc = $&vbt_op
alterparam vdnode_dc = $&vdn_op
alterparam vsrc_dc = $&vsrc_op
reset

* what each node holds, and each element as built
ac lin 1 2.44e9 2.44e9
let omega    = 2*pi*2.44e9
let ms       = 1e3
let cbs_pair = @m.xdut.xamp.xcore.xstage1.xm1.msky130_fd_pr__nfet_01v8[capbs] + @m.xdut.xamp.xcore.xstage1.xm2.msky130_fd_pr__nfet_01v8[capbs]
let cbd_fol  = @m.xdut.xamp.xcore.xstage2.xmf1.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xdut.xamp.xcore.xstage2.xmf2.msky130_fd_pr__nfet_01v8_lvt[capbd]
* junctions only: the drawn core's wiring is in its extraction, not here
let tail_node_g_ms  = real(-i(VQT))*ms
let tail_node_b_ms  = (imag(-i(VQT)) + omega*cbs_pair)*ms
let dnode_node_b_ms = omega*cbd_fol*ms
let tail_elem_g_ms  = real(-i(VE))*ms
let tail_elem_b_ms  = imag(-i(VE))*ms
let dnode_elem_g_ms = real(-i(VD))*ms
let dnode_elem_b_ms = imag(-i(VD))*ms
let mt_gds_ms = @m.xdut.xamp.xcore.xstage1.xmt.msky130_fd_pr__nfet_01v8[gds]*ms
let m1_gm_ms  = @m.xdut.xamp.xcore.xstage1.xm1.msky130_fd_pr__nfet_01v8[gm]*ms
echo "tail_node_g_ms = $&tail_node_g_ms"
echo "tail_node_b_ms = $&tail_node_b_ms"
echo "tail_elem_g_ms = $&tail_elem_g_ms"
echo "tail_elem_b_ms = $&tail_elem_b_ms"
echo "dnode_node_b_ms = $&dnode_node_b_ms"
echo "dnode_elem_g_ms = $&dnode_elem_g_ms"
echo "dnode_elem_b_ms = $&dnode_elem_b_ms"
echo "mt_gds_ms = $&mt_gds_ms"
echo "m1_gm_ms = $&m1_gm_ms"
set tail_node_g = "$&tail_node_g_ms"
set tail_node_b = "$&tail_node_b_ms"
set tail_elem_g = "$&tail_elem_g_ms"
set tail_elem_b = "$&tail_elem_b_ms"
set dnode_node_b = "$&dnode_node_b_ms"
set dnode_elem_g = "$&dnode_elem_g_ms"
set dnode_elem_b = "$&dnode_elem_b_ms"
set m1_gm = "$&m1_gm_ms"

* -Z21odd/2 of each pair, and the element that each node needs
sp lin 1 2.44e9 2.44e9
let zcp_tail  = -Z_2_1/2
let zcp_dnode = -Z_4_3/2
let tail_zcp_re_ohm      = real(zcp_tail)
let tail_zcp_im_ohm      = imag(zcp_tail)
let tail_need_b_ms       = imag(1/zcp_tail)*1e3
let tail_elem_need_b_ms  = tail_need_b_ms - $tail_node_b
let dnode_zcp_re_ohm     = real(zcp_dnode)
let dnode_zcp_im_ohm     = imag(zcp_dnode)
let dnode_need_b_ms      = imag(1/zcp_dnode)*1e3
let dnode_elem_need_b_ms = dnode_need_b_ms - $dnode_node_b
echo "tail_zcp_re_ohm = $&tail_zcp_re_ohm"
echo "tail_zcp_im_ohm = $&tail_zcp_im_ohm"
echo "tail_need_b_ms = $&tail_need_b_ms"
echo "tail_elem_need_b_ms = $&tail_elem_need_b_ms"
echo "dnode_zcp_re_ohm = $&dnode_zcp_re_ohm"
echo "dnode_zcp_im_ohm = $&dnode_zcp_im_ohm"
echo "dnode_need_b_ms = $&dnode_need_b_ms"
echo "dnode_elem_need_b_ms = $&dnode_elem_need_b_ms"

* presented Zcp, 1/(Y_node + Y_elem), beside the needed one
let tail_y_ms  = ($tail_node_g + $tail_elem_g) + j($tail_node_b + $tail_elem_b)
let dnode_y_ms = $dnode_elem_g + j($dnode_node_b + $dnode_elem_b)
let tail_pres_re_ohm  = real(1e3/tail_y_ms)
let tail_pres_im_ohm  = imag(1e3/tail_y_ms)
let dnode_pres_re_ohm = real(1e3/dnode_y_ms)
let dnode_pres_im_ohm = imag(1e3/dnode_y_ms)
echo "tail_pres_re_ohm = $&tail_pres_re_ohm"
echo "tail_pres_im_ohm = $&tail_pres_im_ohm"
echo "dnode_pres_re_ohm = $&dnode_pres_re_ohm"
echo "dnode_pres_im_ohm = $&dnode_pres_im_ohm"

* Stage 1 bound 2gm/G_tail. The needed conductance, -1/(2gm) in the main, is
* negative, so it adds to the node's and the element's.
let tail_need_g_ms = real(1/zcp_tail)*1e3
let tail_g_eff_ms  = $tail_node_g + $tail_elem_g - tail_need_g_ms
let stage1_bound_db = 20*log10(2*$m1_gm/tail_g_eff_ms)
echo "tail_need_g_ms = $&tail_need_g_ms"
echo "tail_g_eff_ms = $&tail_g_eff_ms"
echo "stage1_bound_db = $&stage1_bound_db"
.endc
.end
