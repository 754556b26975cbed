* ------------------------------------------------------------------------------
* wesplit_stage1.spice
* Common-source pair with the tuned tail
* ------------------------------------------------------------------------------
* g_p is driven and g_n is held at AC ground, so M1's drain is the anti-phase
* output d_n. The tail is returned to vss at 2.44 GHz through C_blk and the
* external coil on tail_x, tuned to leave 2Cgd of net capacitance.

.subckt wesplit_stage1 g_p g_n d_p d_n tail tail_x vb_tail vdd_load vss

* ==============================================================================
* Pair
* ==============================================================================
* 3 mA a side in moderate inversion, gm near 37 mS (gm/Id 12), which sets
* 2gm/G_tail. Fingers of 4 um, contacted at both ends, keep the gate
* resistance low.
XM1 d_n g_p tail vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48
+ ad=27.84 as=27.84 pd=219.84 ps=219.84
XM2 d_p g_n tail vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48
+ ad=27.84 as=27.84 pd=219.84 ps=219.84

* ==============================================================================
* Loads
* ==============================================================================
* Four 5.73 um segments a side, so that the head's mismatch is not the whole
* common-mode spread. M1 is driven and carries (gm + G_tail)/gm times M2's
* signal current, so RL1 at d_n is 6.2% lower than RL2 (bodies of 5.35
* and 5.77 um). The ratio is set for the least in-phase residual at the
* outputs over the band, the five corners and the passive crossings, where
* it leaves -43.1 dB at worst (ff with passives low against ss at 85 C with
* passives high).
XRL1 vdd_load d_n vss sky130_fd_pr__res_high_po w=5.73 l=5.35 mult=4 m=4
XRL2 vdd_load d_p vss sky130_fd_pr__res_high_po w=5.73 l=5.77 mult=4 m=4

* ==============================================================================
* Tail sink and first element
* ==============================================================================
* 6 mA with 0.57 V across it at tt and 0.54 V at ss_hot, where the gate bias
* is held below vdd. L of 1 um gives gds of 0.59 mS at tt and 0.84 mS at
* ss_hot. A wider sink has more margin but its drain asks more of the lossy
* tail coil, and a longer one nears triode. 60 fingers of 5 um.
XMT tail vb_tail vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 nf=60
+ ad=43.5 as=43.5 pd=334.8 ps=334.8
* DC block in series with the tail coil, 3.6 pF
XCBLK tail tail_x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2

* ==============================================================================
* Tail trim
* ==============================================================================
* 29.6 fF from the tail to vss. L_tail with C_blk takes away more
* susceptance than the tail holds beyond 2Cgd, and this capacitor and
* L_tail's value between them set where the tank sits over the corners.
XCTUNE tail vss sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85

.ends wesplit_stage1
