* ------------------------------------------------------------------------------
* wesplit_stage2.spice
* Source-follower pair with the shared drain node
* ------------------------------------------------------------------------------
* The followers' drains meet at dnode, which the external coil feeds from the
* filtered supply vdd_drn. That node is the second element. It is tuned for
* the least output common mode over the corners, which leaves it slightly
* capacitive at 2.44 GHz with its tank resonating near 2.2 GHz. Tuned
* inductive to its own -Z21odd/2, it gave at most 31 dB.

.subckt wesplit_stage2 d_p d_n dnode src_p src_n out_p out_n vb_fol vdd_drn vss

* ==============================================================================
* Followers
* ==============================================================================
* 1.5 mA each, 8 fingers of 8 um. The lvt threshold lifts the sources, and
* so the sinks' headroom, at the slow corners.
XMF1 dnode d_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8
+ ad=9.28 as=9.28 pd=68.64 ps=68.64
XMF2 dnode d_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8
+ ad=9.28 as=9.28 pd=68.64 ps=68.64

* ==============================================================================
* Sinks
* ==============================================================================
* 1.5 mA each. Half the tail sink's width at a quarter of its current keeps
* the saturation voltage low, with 212 mV of margin at ss_hot and 110 mV
* with ss devices at 85 C and the passives high (op bench, schematic).
XMS1 src_p vb_fol vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=30
+ ad=21.75 as=21.75 pd=167.4 ps=167.4
XMS2 src_n vb_fol vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=30
+ ad=21.75 as=21.75 pd=167.4 ps=167.4

* ==============================================================================
* Drain node trim
* ==============================================================================
* 0.35 pF across the 9.9 nH coil, the value that leaves the least in-phase
* residual at the outputs over the corners once the loads are unequal. It returns to the coil's own supply end,
* vdd_drn, which the supply filter keeps quiet. Returned to the bare vdd it
* drives the dnode tank with the ripple, which then peaked at -20 to -26 dB
* near 2.2 GHz.
XCDRN dnode vdd_drn sky130_fd_pr__cap_mim_m3_1 w=8 l=22

* ==============================================================================
* Output coupling
* ==============================================================================
* 1.0 pF, 65 ohm at 2.44 GHz against the mixer gate's 1.6 kohm
XCC1 src_p out_p sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XCC2 src_n out_n sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

.ends wesplit_stage2
