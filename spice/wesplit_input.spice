* ------------------------------------------------------------------------------
* wesplit_input.spice
* Input DC block, gate termination and bias networks
* ------------------------------------------------------------------------------
* The series coil between rf_x and g_p lies outside this block. With C_sh and
* the gate it forms an L-section that steps 50 ohm up to R_term.

.subckt wesplit_input rf_in rf_x g_p g_n vg vss

* ==============================================================================
* Driven gate
* ==============================================================================
* 3.6 pF, -18 ohm at 2.44 GHz, taken up by the coil
XCIN rf_in rf_x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2
* 711 ohm: 58.7 ohm head plus 11.5 um of 5.73 um body. The coil's substrate
* loss of 3.7 kohm sits across it, so g_p is stepped up to about 600 ohm.
* Each 100 ohm more here takes about 0.3 dB off the noise figure at ss and
* 85 C and narrows the match.
XRTERM vg g_p vss sky130_fd_pr__res_high_po w=5.73 l=11.5
* 0.2 pF, with the drawn gate and its wiring near the 0.36 pF that a Qp of
* 3.3 needs
XCSH g_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ==============================================================================
* Held gate
* ==============================================================================
* Same 711 ohm as R_term so both gates see the same source at low frequency.
* The 3.6 pF bypass shorts its noise at 2.44 GHz (0.3 ohm real part).
XRGN vg g_n vss sky130_fd_pr__res_high_po w=5.73 l=11.5
XCGN g_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2

* ==============================================================================
* Gate bias decoupling
* ==============================================================================
* 5.5 pF
XCVG vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=3 m=3

* ==============================================================================
* Estimated wire loads
* ==============================================================================
* Schematic estimates
CWGP g_p vss 10f
CWGN g_n vss 5f

.ends wesplit_input
