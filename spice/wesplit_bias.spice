* ------------------------------------------------------------------------------
* wesplit_bias.spice
* Bias mirror, gate bias and enable
* ------------------------------------------------------------------------------

.subckt wesplit_bias iref en vb_tail vb_fol vg vdd vss

* ==============================================================================
* Enable
* ==============================================================================
* minimum inverter, en sees only its gates
XMI1P en_b  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58 ps=2.58
XMI1N en_b  en   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* second stage restores the polarity for the pfet switch
XMI2P en_on en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58 ps=2.58
XMI2N en_on en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ==============================================================================
* Reference input
* ==============================================================================
* 20 uA in one 5 um finger of l=1
XMREF  iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* 1:1 copy of the reference into the pfet diode
XMFEED  vp   iref vss vss sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1
+ ad=1.45  as=1.45  pd=10.58 ps=10.58
* 2:1 copy into the gate bias's own pfet diode
XMFEEDR vpr  iref vss vss sky130_fd_pr__nfet_01v8 w=10  l=1 nf=2
+ ad=1.45  as=1.45  pd=11.16 ps=11.16

* ==============================================================================
* Pfet mirror
* ==============================================================================
* 20 uA in four 4 um fingers, 5 uA each
XMPD vp      vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4
+ ad=2.32  as=2.32  pd=18.32 ps=18.32
* 20 fingers, 100 uA to the tail reference
XMPT vb_tail vp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20
+ ad=11.6  as=11.6  pd=91.6  ps=91.6
* 20 fingers, 100 uA to the follower reference
XMPF vb_fol  vp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20
+ ad=11.6  as=11.6  pd=91.6  ps=91.6

* ==============================================================================
* Sink references
* ==============================================================================
* The tail and the follower sinks get their own diodes, so the tail's RF
* on vb_tail cannot reach the follower sinks.
* one finger of Mt, 1/60 of its 6 mA
XMDT vb_tail vb_tail vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* two fingers of Ms, 1/15 of its 1.5 mA
XMDF vb_fol  vb_fol  vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=1.45 pd=11.16 ps=11.16

* ==============================================================================
* Gate bias
* ==============================================================================
* vg is set by one nfet diode in strong inversion on a poly resistor. The diode's
* drop rises with temperature and the resistor's falls across the sign-off
* corners, so vg stays within 1.41 to 1.44 V at every corner. At 1.62 V
* that is the most that the pfet source can give with 100 mV above its
* saturation voltage. A copy of M1 on a diode would need 1.65 V, so the
* tail now sits near 0.50 V at ss and -40 C and 0.54 V at ss and 85 C.
* 40 uA in 80 fingers of 4 um, so the source saturates near 65 to 90 mV
XMPRD vpr    vpr vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=80
+ ad=46.4  as=46.4  pd=366.4 ps=366.4
* 172 fingers, 86 uA, so that vg and its 5.5 pF settle within 1 us of en
XMPR  vgref  vpr vdd vdd sky130_fd_pr__pfet_01v8 w=688 l=1 nf=172
+ ad=99.76 as=99.76 pd=787.8 ps=787.8
* 1.15 V at 86 uA
XMR   vgref  vgref rep vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 nf=1
+ ad=0.928 as=0.928 pd=6.98  ps=6.98
* 3.6 kohm: 408 ohm head and 6.8 um of 0.69 um body
XRREP rep    vss vss sky130_fd_pr__res_high_po w=0.69 l=6.8
* 2 kohm to vg, which carries no DC current. With the 5.5 pF on vg it
* keeps the supply ripple that the large source couples onto vgref off the
* gates, where g_p would turn it into a differential input.
XRVG  vgref  vg  vss sky130_fd_pr__res_high_po w=0.69 l=3.4

* ==============================================================================
* Disable switches
* ==============================================================================
* carries the 20 uA reference with iref near 10 mV
XSI   iref    en_b  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias line pull-downs, no DC current
XST   vb_tail en_b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF   vb_fol  en_b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG   vg      en_b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold the pfet gates at vdd, no DC current
XSP   vp      en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPR  vpr     en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==============================================================================
* Decoupling
* ==============================================================================
* Mt's drain-gate overlap couples the tail signal onto vb_tail, so the line's
* impedance is kept low at 2.44 GHz and 100 MHz.
* six units of 30 x 30 um, 10.9 pF, 6 ohm at 2.44 GHz
XCT vb_tail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=6 m=6
* three units of 30 x 30 um, 5.5 pF, 12 ohm at 2.44 GHz
XCF vb_fol  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=3 m=3

* ==============================================================================
* Estimated wire loads
* ==============================================================================
* Schematic estimates
CWVP   vp   vss 10f
CWVPR  vpr  vss 10f
CWVG   vg   vss 5f
CWIREF iref vss 5f

.ends wesplit_bias
