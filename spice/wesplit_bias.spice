* ------------------------------------------------------------------------------
* wesplit_bias.spice
* Bias mirror, gate replica and enable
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
XMFEED vp   iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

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
* 9 fingers for the replica, 43 uA at its low drain-source voltage
XMPR vg      vp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=9
+ ad=5.22  as=5.22  pd=41.22 ps=41.22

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
* Gate replica
* ==============================================================================
* The replica's source sits on a diode at the tail voltage, so vg is one M1
* gate-source drop above it. A resistor of the same drop would settle the
* decoupling on vg several times slower and move more between corners.
* At ss and -40 C the replica's pfet leaves saturation near vdd, so vg and
* the tail sit lower there.
* M1 scaled to one 2.73 um finger at its 15.6 uA/um
XMR vg  vg  rep vss sky130_fd_pr__nfet_01v8 w=2.73 l=0.15 nf=1
+ ad=0.792 as=0.792 pd=6.04  ps=6.04
* 0.75 V at 43 uA at tt in one 8 um finger. The tail sits high enough that Mt's
* gds falls to about 0.5 mS at ss and 85 C.
XMD rep rep vss vss sky130_fd_pr__nfet_01v8 w=8    l=1    nf=1
+ ad=2.32  as=2.32  pd=16.58 ps=16.58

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
* holds the pfet gates at vdd, no DC current
XSP   vp      en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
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
CWVG   vg   vss 5f
CWIREF iref vss 5f

.ends wesplit_bias
