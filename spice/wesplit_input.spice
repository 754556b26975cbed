* ------------------------------------------------------------------------------
* wesplit_input.spice
* Input gain switch, DC blocks, termination and gate bias
* ------------------------------------------------------------------------------
* The series coil between rf_x and g_p lies outside this block. With C_sh and
* the gate it forms an L-section that steps 50 ohm up to R_term.
*
* In high gain the bypass switch joins sw_a to sw_b. In low gain it is off
* and the T pad between them is switched in by its shunt leg. Every switch
* channel is biased through its own resistor from the phase opposite its
* gate, at vss when on and at vdd when off, so an off switch keeps its gate
* and junctions reverse-biased over a 0 dBm swing. The gates are fed through
* large resistors and follow the channel at RF.

.subckt wesplit_input rf_in rf_x g_p g_n vg gain_low vdd vss

* ==============================================================================
* Gain control
* ==============================================================================
* The switches' levels come from a filtered supply, because the gate
* capacitance of the bypass carries any ripple on its gate line into the
* port. 324 ohm and 21.6 pF, corner near 23 MHz. The resistor is low because
* gl charges the switch channels' 38 pF through 3.3 kohm at each gain
* change, and 1.1 kohm here let gl sag to 0.7 V at ss_cold and left the
* shunt switch half on for 200 ns.
XRCTL vdd vdd_ctl vss sky130_fd_pr__res_high_po w=1.41 l=0.2
XCCTL vdd_ctl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=12 m=12

* gl_b drives two 10 kohm lines. gl also charges the channels through
* 3.3 kohm, so its stage is four times wider. In the wrong state each
* output sees its resistors' load to vss through a switch that the other
* phase has turned on, and both stages hold a valid level against it at ss
* and 85 C, so the chain cannot latch wrong.
XMI1P gl_b gain_low vdd_ctl vdd_ctl sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XMI1N gl_b gain_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2P gl   gl_b     vdd_ctl vdd_ctl sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=18.32 ps=18.32
XMI2N gl   gl_b     vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=9.16 ps=9.16

* ==============================================================================
* DC blocks
* ==============================================================================
* The port's block is large, -3.3 ohm, so that the pad and the bypass see
* nearly the same source and C_in sets the L-section's series arm in both
* modes. A block at each side holds the switches' channels apart from the
* port and from vg.
* 19.8 pF
XCA  rf_in sw_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=11 m=11
* 3.6 pF, -18 ohm, taken up by the coil
XCIN sw_b  rf_x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2

* ==============================================================================
* Bypass switch
* ==============================================================================
* 1.77 ohm at ss and 85 C between its terminals (1.26 ohm at tt), inside
* the 2 ohm that the noise figure allows. 120 fingers of 5 um.
XMBYP sw_a byp_g sw_b vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120
+ ad=87 as=87 pd=669.6 ps=669.6
* 10 kohm, so the gate follows the channel and its capacitance leaves the
* port in either state
XRBG gl_b byp_g vss sky130_fd_pr__res_high_po w=0.35 l=10
* channel bias, the pad's resistors carry it to sw_b. 3.3 kohm, so that
* the channel falls from vdd to below the bypass's threshold well within the
* 0.5 us allowed for a gain change, against 38 pF on the channel's nodes.
XRBC gl   sw_a  vss sky130_fd_pr__res_high_po w=0.35 l=2.6

* ==============================================================================
* T pad
* ==============================================================================
* 48 ohm/sq poly, whose resistors have no head. The arms are 36 ohm and
* the shunt leg 12.6 ohm before the switch and its block, a T of about
* 16 dB between 50 ohm ends. The shunt leg was set so that the step's
* spread over the corners, the coils' tolerance and mismatch sits in the
* middle of its window. Each resistor is over 100 um2, because this poly's
* mismatch is 12% over the square root of its area in um2.
XRP1 sw_a  pad_m sky130_fd_pr__res_generic_po w=12 l=9
XRP2 pad_m sw_b  sky130_fd_pr__res_generic_po w=12 l=9
XRP3 pad_m pad_k sky130_fd_pr__res_generic_po w=24 l=6.3
* 14.4 pF, -4.5 ohm in the shunt leg
XCK  pad_k sh_d  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=8 m=8
* 3.8 ohm at tt and 5.3 ohm at ss and 85 C between its terminals. 40
* fingers of 5 um.
XMSH sh_d sh_g vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=29 as=29 pd=223.2 ps=223.2
XRSG gl   sh_g vss sky130_fd_pr__res_high_po w=0.35 l=10
XRSC gl_b sh_d vss sky130_fd_pr__res_high_po w=0.35 l=10

* ==============================================================================
* Driven gate
* ==============================================================================
* 1.10 kohm: 58.7 ohm head plus 18.5 um of 5.73 um body, with the coil's
* substrate loss of 3.7 kohm across it. Raised from 711 ohm when the gain
* switches came in: each 100 ohm more takes about 0.1 dB off the noise
* figure at ss and 85 C and narrows the match.
XRTERM vg g_p vss sky130_fd_pr__res_high_po w=5.73 l=18.5
* 0.31 pF, with the drawn gate and its wiring near the Qp that L_in needs
XCSH g_p vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* ==============================================================================
* Held gate
* ==============================================================================
* Same 1.10 kohm as R_term so both gates see the same source at low
* frequency.
* The 3.6 pF bypass shorts its noise at 2.44 GHz (0.3 ohm real part).
XRGN vg g_n vss sky130_fd_pr__res_high_po w=5.73 l=18.5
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
