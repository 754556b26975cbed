* ------------------------------------------------------------------------------
* mixer_load.spice
* Copy of the mixer's RF input pair
* ------------------------------------------------------------------------------
* The pair shares one 3 mA tail sink, as in the double-balanced mixer, and its
* drains go to their own supply so its current is kept out of the balun's.
* The references have a supply of their own, so vmix carries the pair alone.

.subckt mixer_load out_p out_n vmix vref vss

* ==============================================================================
* RF pair
* ==============================================================================
* 24 x 0.15 um in 12 fingers, 1.5 mA each
XMM1 vmix out_p tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12
+ ad=3.48 as=3.48 pd=30.96 ps=30.96
XMM2 vmix out_n tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12
+ ad=3.48 as=3.48 pd=30.96 ps=30.96

* ==============================================================================
* Tail sink
* ==============================================================================
* 3 mA, 30 times the 100 uA reference
IREF vref ref 100u
XMR ref ref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT tail ref vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=30
+ ad=21.75 as=21.75 pd=167.4 ps=167.4

* ==============================================================================
* Gate bias replica
* ==============================================================================
* One pair finger at the pair's current density stands on a resistor that
* holds its source where the tail must sit, so vbias is the pair's gate
* voltage with the sink in saturation at every corner. A fixed gate voltage
* near threshold would leave the sink in triode and the pair at a fraction
* of its current.
IREP vref vbias 125u
XMRP vbias vbias rep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4.4 kohm, 0.55 V at 125 uA
XRREP rep vss vss sky130_fd_pr__res_high_po w=0.69 l=8
XCREP vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* 5 kohm: 409 ohm head plus 9.5 um of 0.69 um body
XRB1 vbias out_p vss sky130_fd_pr__res_high_po w=0.69 l=9.5
XRB2 vbias out_n vss sky130_fd_pr__res_high_po w=0.69 l=9.5

.ends mixer_load
