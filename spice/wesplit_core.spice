* ------------------------------------------------------------------------------
* wesplit_core.spice
* Drawn core: both stages of the balun
* ------------------------------------------------------------------------------
* The coils, the input network, the bias, the supply filters and the gate
* resistance of the pair lie outside the drawn core. The stages' inner nets
* that benches probe (d_p, d_n, tail, src_p, src_n) are nets of this cell, so
* they keep their names in the extracted netlist.

.subckt wesplit_core g_p g_n out_p out_n tail_x dnode vb_tail vb_fol vdd_load vdd_drn vss
XSTAGE1 g_p g_n d_p d_n tail tail_x vb_tail vdd_load vss wesplit_stage1
XSTAGE2 d_p d_n dnode src_p src_n out_p out_n vb_fol vdd_drn vss wesplit_stage2
.ends wesplit_core
