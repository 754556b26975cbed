* ------------------------------------------------------------------------------
* wesplit.spice
* Active balun top level with its coils
* ------------------------------------------------------------------------------
* Coils lie outside the drawn core. Each is at most 9.9 nH, the kit's largest
* spiral, and carries a spiral's parasitics (wesplit_coil). q_coil sets the
* terminal Q at 2.44 GHz, except where the kit spiral's own series
* resistance, scaled by value, is the larger. At a q_coil of 10 that floor
* holds L_drn (9.9 nH) to a Q of 7.6, while L_in and the two tail spirals
* are at 10. A q_coil of 7.5 brings every coil to 7.5. Their values are
* global so that the tuning bench can copy them and the crossings can move
* them. c_wind scales every coil's winding capacitance for the crossings.

.param l_in   = 7.2n
.param l_tail = 6.05n
.param l_drn  = 9.9n
.param q_coil = 10
.param c_wind = 1
* Gate resistance of M1 and M2 as drawn: 48 poly fingers of 4 x 0.15 um
* contacted at both ends, and 192 poly contacts. rp1 and rcp1 are the kit's
* poly sheet and contact resistances at the corner.
.param r_gate = {rp1*4/(12*0.15*48) + rcp1/192}

.subckt wesplit rf_in out_p out_n en gain_low iref vdd vss

* ==============================================================================
* Blocks
* ==============================================================================
* The same three blocks are simulated apart by the two-port model, so each is
* a subcircuit here and the model sees the very netlist that the benches do.
XMATCH rf_in g_p g_n vg gain_low vdd vss wesplit_match
XAMP g_p g_n out_p out_n vb_tail vb_fol vdd vss wesplit_amp
XBIAS iref en vb_tail vb_fol vg vdd vss wesplit_bias

.ends wesplit

* ==============================================================================
* Input network with its coil
* ==============================================================================
.subckt wesplit_match rf_in g_p g_n vg gain_low vdd vss
XINPUT rf_in rf_x g_p g_n vg gain_low vdd vss wesplit_input
* L-section series arm, net of C_in
XLIN rf_x g_p vss wesplit_coil l={l_in} q={q_coil} cw={c_wind}
.ends wesplit_match

* ==============================================================================
* Drawn core with its gate resistors, coils and supply filters
* ==============================================================================
.subckt wesplit_amp g_p g_n out_p out_n vb_tail vb_fol vdd vss
XCORE gate_p gate_n out_p out_n tail_x dnode vb_tail vb_fol vdd_load vdd_drn vss wesplit_core

* ------------------------------------------------------------------------------
* Gate resistance of the pair
* ------------------------------------------------------------------------------
* The kit's models have no gate resistance and the extraction is capacitance
* only, so each gate's resistance, computed from the drawn fingers, is carried
* here.
RGP g_p gate_p {r_gate}
RGN g_n gate_n {r_gate}

* ------------------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------------------
* The tail's element is two spirals of l_tail in series, which resonate the
* tail below the band and leave 2Cgd at 2.44 GHz. Each runs further below its
* self-resonance than one spiral of twice the value, so the element moves
* about a third as much with the spirals' winding capacitance and has less
* slope over the band.
XLTAIL1 tail_x tail_mid vss wesplit_coil l={l_tail} q={q_coil} cw={c_wind}
XLTAIL2 tail_mid vss vss wesplit_coil l={l_tail} q={q_coil} cw={c_wind}
* feeds the followers and tunes dnode
XLDRN vdd_drn dnode vss wesplit_coil l={l_drn} q={q_coil} cw={c_wind}

* ------------------------------------------------------------------------------
* Supply filters
* ------------------------------------------------------------------------------
* Ripple on the drains reaches the driven gate through Cgd, and g_n is
* bypassed, so drain ripple becomes a differential input with little loss.
* 17 ohm and 145 pF hold the load filter's corner near 65 MHz with a drop of
* 100 mV at tt. The drop is kept low for ss devices at 85 C with passives
* high, where the drains sit as low as at ss_cold but the follower sinks
* need their hot saturation voltage: five strips leave Ms1 110 mV from
* triode there, where three strips of 29 ohm left 37 mV. The larger
* capacitor also holds vdd_load stiffer near 2.2 GHz, where the drains'
* ripple drove the dnode resonance.
XRF vdd vdd_load vss sky130_fd_pr__res_high_po w=5.73 l=0.48 mult=5 m=5
XCF vdd_load vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=80 m=80

* Ripple on dnode reaches both drains through the followers' Cgd and then
* the driven gate. The dnode tank resonates just below the band, and C_drn
* returns to vdd_drn, so this filter is the tank's only supply path. 86 ohm
* and 20 pF drop 260 mV, and leave the followers 0.65 V above saturation.
XRD vdd vdd_drn vss sky130_fd_pr__res_high_po w=5.73 l=0.48
XCD vdd_drn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=11 m=11

.ends wesplit_amp
