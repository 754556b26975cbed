* ------------------------------------------------------------------------------
* mixer_load.spice
* Copy of the mixer's RF input pair
* ------------------------------------------------------------------------------
* The pair shares one 3 mA tail sink, as in the double-balanced mixer, and its
* drains go to their own supply so its current is kept out of the balun's.

.subckt mixer_load out_p out_n vmix vbias vss

* ==============================================================================
* RF pair
* ==============================================================================
* 24 x 0.15 um in 12 fingers, 1.5 mA each
XMM1 vmix out_p tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12
+ ad=3.48 as=3.48 pd=30.96 ps=30.96
XMM2 vmix out_n tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12
+ ad=3.48 as=3.48 pd=30.96 ps=30.96

* ==============================================================================
* Gate bias
* ==============================================================================
* 5 kohm: 409 ohm head plus 9.5 um of 0.69 um body
XRB1 vbias out_p vss sky130_fd_pr__res_high_po w=0.69 l=9.5
XRB2 vbias out_n vss sky130_fd_pr__res_high_po w=0.69 l=9.5

* ==============================================================================
* Tail sink
* ==============================================================================
* 3 mA, 30 times the 100 uA reference
IREF vmix ref 100u
XMR ref ref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT tail ref vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=30
+ ad=21.75 as=21.75 pd=167.4 ps=167.4

.ends mixer_load
