======================
wesplit design notes
======================

1 Tuning of the common nodes
============================

Both elements are set from Y_elem = 1/Zcp - Y_node, where Zcp = -Z21odd/2 of
the pair's odd-mode half circuit and Y_node is what the common node already
holds. The tuning bench (``make tuning``, that is ``signoff sim
signoff/wesplit.toml tuning --corner tt --schematic``) copies M1, Mt and Mf1
at the whole circuit's operating point. Susceptances are positive for a
capacitive node, and the presented Zcp is 1/(Y_node + Y_elem). The record is
of the schematic, whose nodes hold junctions and the core's capacitors but
no wiring, with the coils as tuned on the extracted core (section 2). The
table below gives the record at tt.

.. table:: Common-node record at tt, 2.44 GHz (schematic, make tuning)

   ==========================================  =======================  =====================
   Quantity                                    Tail (stage 1)           dnode (stage 2)
   ==========================================  =======================  =====================
   Needed Zcp, -Z21odd/2                       -96 - j522 ohm           33 + j974 ohm
   Susceptance that the node needs, Im(1/Zcp)  +1.85 mS                 -1.03 mS
   Node's own admittance                       0.73 mS + j4.83 mS       +j0.37 mS
   Element needed, Im(1/Zcp - Y_node)          -2.98 mS                 -1.40 mS
   Element as built                            0.84 mS - j4.28 mS       0.45 mS + j2.10 mS
   Presented Zcp, 1/(Y_node + Y_elem)          567 - j201 ohm           72 - j392 ohm
   Parts                                       C_blk 3.6 pF, two        C_drn 0.35 pF to
                                               spirals of 6.05 nH in    vdd_drn, L_drn 9.9 nH
                                               series, C_tune 29.6 fF
   ==========================================  =======================  =====================

The tail holds about 320 fF of junction capacitance against the 2Cgd of
about 120 fF that it must keep, so the first element is inductive. The bench
counts C_tune with the element, beside C_blk and the two spirals. With C_blk
the tail tank resonates below the band and leaves a net capacitance at
2.44 GHz, as the element rule asks. The spirals and C_tune were set on the
extracted core over the five corners (section 2). The element's conductance
of 0.84 mS is the spirals' loss seen through C_blk, and beside Mt's gds it
is the main term of the tail's conductance (section 5).

The follower node is different. The coil's own loss of 0.45 mS is of the
same order as the element that the node needs, so the null is shallow and
is not where the lossless rule puts it. The second element is therefore
tuned for the least common mode at the loaded outputs over the corners,
which leaves dnode capacitive at 2.44 GHz and its presented Zcp far from
the needed one at every corner. In an earlier design dnode tuned inductive,
as the rule asks, gave a least CMRR of at most 31 dB against 33.9 dB tuned
capacitive. C_drn returns to vdd_drn, the filtered end of L_drn, so that the
tank and its supply filter form one path (section 10.11). With the unequal
loads (section 2) C_drn grew to 0.35 pF, which takes 2 to 4 dB off the
in-phase residual at the passive crossings.

The table below gives the needed and presented Zcp of both nodes at every
corner (``signoff sim signoff/wesplit.toml tuning --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic``), with the bound
2gm/G_tail of stage 1 alone.

.. table:: Needed and presented Zcp at 2.44 GHz over the corners (schematic, tuning bench)

   =======  ============  ============  ============  ============  ==========
   Corner   Tail,         Tail,         dnode,        dnode,        2gm/G_tail
            needed (ohm)  presented     needed (ohm)  presented     (dB)
                          (ohm)                       (ohm)
   =======  ============  ============  ============  ============  ==========
   tt       -96 - j522    567 - j201    33 + j974     72 - j392     31.8
   ss_cold  -111 - j550   379 - j299    37 + j937     42 - j300     31.9
   ss_hot   -130 - j559   375 - j241    48 + j967     124 - j509    29.2
   ff_cold  -66 - j501    717 + j17     19 + j959     45 - j313     35.2
   ff_hot   -80 - j494    647 + j75     23 + j963     145 - j547    31.8
   =======  ============  ============  ============  ============  ==========

The bound no longer sets the rejection, because the unequal loads cancel the
in-phase part of the residual that it describes. Stage 1's own figure
(stage1_cmrr_db, extracted core, nominal) is 38.2 dB or more at every
corner (section 8), against 29.4 dB at ss_hot in the earlier design with
equal loads (section 10.13).

1.1 Coils that can be drawn
---------------------------

No coil is larger than 9.9 nH, the largest spiral of the kit
(sky130_fd_pr__ind_05_220, 9.92 nH). wesplit_coil carries the winding
capacitance of ind_05_220 (205 fF through 9.064 ohm) scaled by l/9.92 nH,
and at each end the substrate branch of the kit cell nearest in value
(357 fF and 3.67 kohm of ind_05_125 below 7.855 nH, 223.7 fF and 5.358 kohm
of ind_05_220 above). Its series resistance gives a terminal Q of 10 at
2.44 GHz, and is never below the kit spiral's own 4.118 ohm scaled by value.
The rule is written in spice/wesplit_coil.spice, and tests/test_coil.py
checks each coil of the top level against it in ngspice.

The table below gives the coils at 2.44 GHz, computed from that rule. The
tail now holds two spirals of 6.05 nH in series (section 2), each at a Q of
10, and the L_tail row is the single 9.6 nH coil of the earlier design that
they replaced.

.. table:: Coils of the balun at 2.44 GHz (wesplit_coil rule)

   ============================  =======  =======  ==========  ============  ========  ==========
   Coil                          Value    Winding  Substrate   Series        Terminal  Effective
                                                   branch      resistance    Q         inductance
   ============================  =======  =======  ==========  ============  ========  ==========
   L_in                          6.8 nH   141 fF   357 fF,     4.65 ohm      10.0      8.7 nH
                                                   3.67 kohm
   L_tail, earlier single coil   9.6 nH   198 fF   224 fF,     3.99 ohm      8.2       17.2 nH
                                                   5.36 kohm   (kit floor)
   L_drn                         9.9 nH   205 fF   224 fF,     4.11 ohm      7.6       18.6 nH
                                                   5.36 kohm   (kit floor)
   ============================  =======  =======  ==========  ============  ========  ==========

A coil's shunt loss at 2.44 GHz is about its susceptance over its Q (0.46 mS
for L_drn). A smaller coil has a higher Q but a larger susceptance, and the
capacitor that must then cancel the excess leaves the loss where it was.
Every figure of these notes counts the coils' own capacitance.

The rule was checked on the earlier design. In a copy of the project kept
outside it, ind_05_220 itself took the place of L_tail and L_drn, and the ac
bench (``signoff sim signoff/wesplit.toml ac --corner C --samples 0``,
extracted core) gave a nominal CMRR within 0.1 dB of wesplit_coil at 9.9 nH
at each of the five corners, and a phase imbalance within 0.05 degrees.

2 Compensation at the loads and the tail's two spirals (RV4-1, RV4-2)
=====================================================================

The tail's conductance (section 5) leaves a residual in phase with the
differential output, which no tuning recovers. M1 is driven and carries
(gm + G_tail)/gm times M2's signal current, so d_n swings more than d_p, and
RL1 at d_n is made lower than RL2. Both loads use the same 5.73 um segments
in one interleaved row, and RL1 has a shorter body (5.35 against 5.77 um, a
ratio of 0.938 with the heads), so that the ratio holds over the resistor
corners. The ratio was chosen on the residual at the loaded outputs, because
the follower pair rotates part of the quadrature residual into the in-phase
one, for the least in-phase part over 2.40 to 2.48 GHz at the five corners
and the four passive crossings.

The quadrature part then sets both the CMRR and the phase row. It falls by
about 0.0035 over each 40 MHz half of the band at every corner, moves by
about 0.004 for 10% on the coils' winding capacitance, and runs from -0.012
(ss_cold) to +0.012 (ff_hot) at 2.44 GHz, because the tail node holds about
1.2 mS more susceptance with ss transistors than with ff. The tail's element
is therefore two spirals of 6.05 nH in series with C_tune of 29.6 fF. Two
spirals of 6.0 nH give about the effective inductance of one of 9.15 nH
(14.5 against 15.5 nH at 2.44 GHz), but each runs further below its
self-resonance (ω²LC_wind of 0.17 against 0.41), so the element moves about
a third as much with its winding capacitance and its slope over the band
falls by about a quarter. The spirals raise the element's loss from 0.52 to
0.85 mS, which the loads' ratio takes up. C_drn of 0.35 pF was set with
RL1's body. Its plate covers the two central load strips, so the loads are
drawn as two mirrored halves with RL1 and RL2 swapped (ABBA and BAAB).

The tuning was centred on the worst band edge at the five corners with the
coils' winding capacitance 10% low, nominal and high. Each point was drawn,
extracted and run with ``signoff sim benches/crossings.toml ac --corner C
--samples 0 --at c_wind=0.9,1,1.1 --at l_tail=...``. The table below gives
the three attempts and the point that was kept, with the worst in-phase part
over the band at the five corners and the four passive crossings, and the
worst quadrature part over the band at the five corners and c_wind from
0.9 to 1.1. Attempt 2 needed a MIM at the tail that added the cap corners'
11.5% to the spread and steepened the slope over the band.

.. table:: Attempts at the quadrature budget of -35 dB at the band edges (extracted core, nominal)

   ================================  ============================  ==========  ==============  ==============
   Attempt                           Tail element                  RL1 body,   In phase (dB)   Quadrature
                                                                   C_drn                       (dB)
   ================================  ============================  ==========  ==============  ==============
   1                                 one spiral of 9.0 to 9.3 nH,  5.36 um,    -39.1 to -38.7  -34.2 to -32.8
                                     C_tune 29.6 fF                0.22 pF
   2                                 one spiral of 7 nH, C_tune    5.36 um,    -39.8 to -41.2  -30.1 to -31.4
                                     0.22 to 0.26 pF               0.22 pF     (five corners)
   3                                 two spirals of 6.0 to 6.1 nH  5.32 um,    -40.2 to -39.9  -35.3 to -35.0
                                     in series, C_tune 29.6 fF     0.35 pF
   3, load filter of section 10.17   two spirals of 6.05 nH in     5.35 um,    -43.0           -35.2
                                     series, C_tune 29.6 fF        0.35 pF
   ================================  ============================  ==========  ==============  ==============

The load filter of section 10.17 lifted the drains, so RL1's body was swept
again over 5.30 to 5.38 um (``signoff sim benches/crossings.toml ac`` at the
nine corners, nominal). 5.36 um gave the best in-phase part (-43.3 dB) but
a quadrature part of -34.97 dB at ff_hot with c_wind 0.9, so 5.35 um
(-43.1 dB) was kept. The spirals then went from 6.0 to 6.05 nH, which took
the worst phase over the L_tail crossings from 2.52 to 2.40 degrees. The
in-phase residual is then -43.0 dB at worst over the band, the nine corners
and c_wind 0.9 to 1.1, inside the plan's budget of -42 dB, and the
quadrature part -35.2 dB (-35.19 dB, ss_hot_rc_high, c_wind 1.1), inside
the aim of -35 dB.

The table below gives the residual at each corner before and after, nominal
(``signoff sim signoff/wesplit.toml ac --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``). Before is the earlier
design, with equal loads and one 9.6 nH tail coil, and after is the design
as it stands. The in-phase and quadrature parts are cm_in_phase_db and
cm_quadrature_db at 2.44 GHz, and the band figures are the worst of each
over 2.40 to 2.48 GHz. Every figure is in dB.

.. table:: Residual common mode by corner, extracted core, nominal

   =======  ======  ========  ==========  ======  ========  ==========  ===============
   Corner   CMRR    In phase  Quadrature  CMRR    In phase  Quadrature  Band in phase,
            before  before    before      after   after     after       quadrature after
   =======  ======  ========  ==========  ======  ========  ==========  ===============
   tt       34.31   -34.3     -57.7       60.29   -61.5     -66.5       -60.2, -49.6
   ss_cold  33.09   -33.7     -41.6       38.80   -67.4     -38.8       -64.0, -36.9
   ss_hot   31.98   -32.2     -45.6       39.89   -45.2     -41.4       -44.9, -38.7
   ff_cold  35.83   -36.8     -42.9       41.42   -44.2     -44.7       -44.2, -41.8
   ff_hot   34.37   -36.6     -38.3       37.79   -54.1     -37.9       -53.7, -36.3
   =======  ======  ========  ==========  ======  ========  ==========  ===============

The figures over mismatch are given in the table below, from 20 samples at
every corner (``signoff run signoff/wesplit.toml``) and from 100 (``make
mismatch SAMPLES=100``, doc/records/mismatch.csv), beside the earlier
design's worst CMRR over 20 samples. Over 100 samples the earlier design's
worst was 30.04 dB. The drawing keeps its area of 8229 um2, and DRC and LVS
pass (``signoff run signoff/wesplit_core.toml --only drc,lvs``).

.. table:: Worst figures over mismatch, extracted core

   =========================================  =======  ==========================  ======
   Figure                                     Samples  Now, worst case             Before
   =========================================  =======  ==========================  ======
   CMRR (dB)                                  20       37.31 (ff_hot sample 9)     31.22
   Phase imbalance (deg)                      20       1.86 (ff_hot sample 11)     2.05
   cmrr_coil_tolerance, c_wind 0.9, 1.1 (dB)  20       36.37 (ff_hot, c_wind 0.9)
   phase_coil_tolerance (deg)                 20       2.03 (ff_hot, c_wind 0.9)
   cmrr_3sigma, mean less 3 sigma (dB)        20       36.74 (ff_hot)
   CMRR (dB)                                  100      36.96 (ss_cold sample 75)
   CMRR, c_wind 0.9 and 1.1 (dB)              100      36.09 (ff_hot, c_wind 0.9)
   Phase imbalance (deg)                      100      1.88 (ff_hot sample 72)
   Phase imbalance, c_wind 0.9 and 1.1 (deg)  100      2.05 (ss_cold, c_wind 1.1)
   =========================================  =======  ==========================  ======

These figures are those of the design before the gain switches. With the
switches in place (section 6.4) the same rows give a CMRR of 36.76 dB
(ff_hot sample 14), 1.96 degrees, 35.88 dB and 2.13 degrees over the coils'
tolerance (ff_hot, c_wind 0.9) and 35.97 dB for the mean less three sigma
(``signoff run signoff/wesplit.toml``), and 36.76 and 35.88 dB over 100
samples (``make mismatch SAMPLES=100``). The nominal figures did not move.
The samples did, because signoff draws the mismatch device by device as it
expands the netlist, and the input block added devices ahead of the core
(section 9).

3 Saturation margins
====================

The op bench (``signoff sim signoff/wesplit.toml op --corner C --schematic``,
nominal) gives each device's drain-source voltage less its saturation
voltage, as magnitudes for pfets. The enable switches are off or in triode
by design and are left out. The table below gives the margins in mV, with
Mt's gds, the tail and vg.

.. table:: Margins above saturation (mV), schematic, nominal

   ===============  =====  =======  ======  =======  ======
   Device           tt     ss_cold  ss_hot  ff_cold  ff_hot
   ===============  =====  =======  ======  =======  ======
   M1, M2           737    613      616     867      896
   Mt               253    247      167     355      261
   Mf1, Mf2         693    800      682     690      578
   Ms1, Ms2         409    196      213     634      654
   Mixer copy sink  236    342      114     365      135
   XMREF            600    672      572     640      540
   XMFEED           468    219      326     605      714
   XMFEEDR          639    361      519     747      908
   XMPD             992    1115     907     1092     882
   XMPT             628    473      401     863      795
   XMPF             752    576      543     966      935
   XMPRD            926    1066     828     1043     804
   XMPR             292    126      110     486      480
   XMDT             674    740      647     709      616
   XMDF             632    702      603     672      573
   XMR              756    816      730     790      702
   Mt gds (mS)      0.58   0.61     0.84    0.46     0.56
   Tail (V)         0.569  0.498    0.537   0.605    0.629
   vg (V)           1.432  1.430    1.423   1.430    1.413
   ===============  =====  =======  ======  =======  ======

Every device is in saturation at every corner. The least margins are the
gate bias source XMPR at ss_hot (110 mV) and ss_cold (126 mV), and the
mixer copy's sink at ss_hot (114 mV). The margins at the crossings are in
section 7.

4 Mismatch sensitivity
======================

The sensitivity bench (``signoff sim signoff/wesplit.toml sensitivity
--corner C --schematic``) moves one matched device at a time by one sigma of
the kit's own mismatch (threshold for MOS, head and body for res_high_po,
area for MIM, from the kit's coefficients), reads the change of the
residual (v+ + v-)/(v+ - v-) at 2.44 GHz, and gives each pair its share of
the summed variance. The mixer copy's devices are counted because the
mismatch samples vary them too. The table below gives the shares.

.. table:: Share of the common-mode variance (%), schematic, ``signoff sim signoff/wesplit.toml sensitivity --corner C --schematic``

   ====================================  ==========  ==========
   Pair                                  tt          ss_hot
   ====================================  ==========  ==========
   Loads RL1, RL2                        92.8        56.0
   Pair M1, M2                           1.8         20.6
   Followers Mf1, Mf2                    1.4         18.6
   Mixer copy bias resistors             2.8         3.6
   Mixer copy pair                       0.9         0.6
   Follower sinks Ms1, Ms2               0.2         0.6
   Coupling capacitors Cc1, Cc2          under 0.01  under 0.01
   Gate bias resistors R_term, R_gn      under 0.01  under 0.01
   ====================================  ==========  ==========

The summed sigma is -24.3 dB of the nominal residual at tt and -24.1 dB at
ss_hot, so the spread over mismatch is small beside the nominal residual,
which is set by conductance (section 5).

5 Residual common mode and the tail's conductance
=================================================

No reactance cancels conductance at a common node, so the residual splits
into a part in phase with the differential output, set by conductance, and a
part in quadrature, set by tuning. The ac bench prints both
(cm_in_phase_db and cm_quadrature_db, in dB below the differential output).
The tuning bench gives the tail's conductance by its parts: the tail node
(Mt's gds at 2.44 GHz and the pair's sources) and the element (the loss of
L_tail at a Q of 10 through C_blk). The ideal tail impedance -Z21odd/2 has a
negative real part near -1/(2gm), which cannot be built, so stage 1 is bound
near 2gm/(G_node + G_elem - Re(1/Zcp)). The unequal loads of section 2
cancel the in-phase part that this bound describes.

In the earlier design, with equal loads and one 9.6 nH tail coil, the tuning
bench (``signoff sim signoff/wesplit.toml tuning --corner C --schematic``,
nominal) gave a bound of 30.4 dB at ss_hot to 36.6 dB at ff_cold (33.2 dB at
tt). The tail node held 0.58 to 1.04 mS, with Mt's gds at 0.47 to 0.85 mS,
the element 0.51 to 0.53 mS and Re(1/Zcp) -0.27 to -0.40 mS. The bound was
least at ss_hot, where Mt's gds at the tail of 0.54 V was the largest term,
and the in-phase part set that design's rejection at every corner but ff_hot
(before columns of the last table of section 2). The two spirals now lose
0.85 mS (section 2).

5.1 Supply ripple over 0.1 to 3 GHz
-----------------------------------

The ripple bench sweeps 0.1 to 3 GHz in 10 MHz steps and prints the worst
point (ripple_peak_db) and its frequency beside the two sampled figures. The
table below gives them at each corner (``signoff sim signoff/wesplit.toml
ripple --corner C --samples 0``).

.. table:: Supply ripple to the differential output (dB), extracted core, nominal

   =======  =======  ========  ================  =======
   Corner   100 MHz  2.44 GHz  Worst, 0.1 to     At (GHz)
                               3 GHz
   =======  =======  ========  ================  =======
   tt       -41.6    -40.6     -40.4             2.58
   ss_cold  -40.9    -41.9     -40.9             0.10
   ss_hot   -40.4    -40.5     -39.9             2.67
   ff_cold  -41.5    -40.3     -40.3             2.48
   ff_hot   -42.0    -39.5     -38.9             2.67
   =======  =======  ========  ================  =======

The worst point lies at the top of the band or just above it (2.48 to
2.67 GHz), or at 0.1 GHz at ss_cold, within 0.6 dB of the 2.44 GHz figure at
every corner. The earlier designs peaked below the band (section 10.11). The
project's row ripple_peak_corners holds the worst point to -30 dB over 20
samples at every corner (-38.57 dB worst, ss_hot sample 8 at 0.1 GHz,
``signoff run signoff/wesplit.toml``).

5.2 Earlier attempts at more rejection
--------------------------------------

The stretch row cmrr_typical (40 dB at tt) is met at 60.29 dB (``signoff run
signoff/wesplit.toml``) by the compensation at the loads. The attempts on
earlier designs acted on the tail's conductance or its tuning and gained
little, but they explain the choices below. Each was run with the ac bench
(``signoff sim signoff/wesplit.toml ac --corner C --samples 0``) at the five
corners, nominal.

- The pair is 192 um. With the coils that could not be drawn (schematic),
  128 um gave 37.1 dB at tt and 192 um 38.2 dB, and 256 um gave 37.7 dB,
  because its source junctions add to the tail.
- Mt is 300 x 1 um. Lengths of 1.5 and 2 um brought Mt near triode at
  ss_hot (33.6 and 30.2 dB there, same design). Widths of 450 and 600 um
  with the coils that can be drawn gave 32.0 and 30.2 dB at tt at best
  (schematic), because the wider drain asks more of the lossy coil.
- C_blk is 3.6 pF. With the coils that can be drawn (extracted core), 7.2
  and 10.8 pF gained 0.1 to 0.2 dB at tt and were not kept, for the area.

6 The drawn core
================

The core (both stages, C_blk, C_tune, C_drn, the coupling capacitors and the
sinks) is drawn by layout/wesplit_core.py and is 109.4 by 75.2 um, 8229 um2
(wesplit_core.area_um2 from ``signoff run signoff/wesplit_core.toml``). It
passes that run's DRC, the kit's KLayout deck sky130A_mr.drc with its
front-end, back-end and grid groups and Magic's full rules, and matches its
schematic in LVS. Every row of signoff/wesplit.toml is simulated with its
extracted netlist, which holds 771 fF of wiring capacitance
(wesplit_core.wiring_fF, same run).

Neither deck sees the npc around a poly contact. Magic reads no npc from a
GDS and draws its own, and sky130A_mr.drc checks that npc only inside the
standard cells' core area. The kit's rule licon.15 asks for 0.1 um of npc
around every poly contact, and tests/test_layout_rules.py holds the drawn
core to it. The kit's older deck, sky130A.lydrc, with its front-end group
switched on in a copy outside the project and run on one thread with
KLayout 0.30.8, reports no licon.15 item on the drawing. It reports 533
capm.10, 40 licon.7, 10 m4.5ab and 3 capm.2b items, which have not been
examined.

6.1 Matching in the drawing
---------------------------

M1 and M2 sit in one row of 4 um fingers in an ABBA common-centroid pattern,
contacted at both ends, with two poly-only dummy fingers at each end. The
loads are interleaved as dummy, A B B A B A A B, dummy (RL1 as A), with the
dummies' both ends on vss. The followers, the sinks and the coupling
capacitors are mirror images about the pair's axis, and Mt, C_blk, C_tune
and C_drn sit on it. C_tune (3.85 by 3.85 um, 29.6 fF) lies over Mt, with
its bottom plate on Mt's vss lanes and its top plate on the inner tail
straps in metal4. C_drn (8 by 22 um) is one plate over the load lanes,
returned to the pin vdd_drn. An XOR of the first drawing, with equal loads,
against its mirror left about 23 um2 of metal2 and 1.3 um2 of via2.

6.2 Gate resistance of the pair
-------------------------------

The kit's MOS models have no gate resistance and the extraction is
capacitance only, so the resistance of each drawn gate is computed and
carried in the top level as r_gate, in series with g_p and g_n. The table
below gives its parts for 48 poly fingers of 4 by 0.15 um, contacted at
both ends, and 192 poly contacts.

.. table:: Gate resistance of M1 and M2

   =============================  ===========================  ===========================
   Part                           Expression                   Typical
   =============================  ===========================  ===========================
   Poly, contacted at both ends   rp1 * 4 / (12 * 0.15 * 48)   2.23 ohm (rp1 48.2 ohm/sq)
   Contacts                       rcp1 / 192                   0.76 ohm (rcp1 145.28 ohm)
   Total                                                       2.99 ohm
   =============================  ===========================  ===========================

rp1 and rcp1 are the kit's values at each corner, so r_gate moves with the
corner (3.59 ohm with res high and 2.36 ohm with res low). The metal1 gate
buses are not included.

6.3 The match with L_in's own parasitics
----------------------------------------

L_in carries its winding capacitance and, at g_p, the substrate branch of
ind_05_125 (3.67 kohm at 2.44 GHz), which sits in parallel with R_term
(CR-5). The match is L_in of 7.2 nH, C_sh of 12.5 by 12.5 um (0.31 pF) and
R_term of 18.5 um (1.10 kohm, with R_gn the same), with the port's 19.8 pF
block and C_in of 3.6 pF in series, and the gain switches of section 6.4 in
place. A coil above 7.855 nH raises the noise figure through its series loss
and the kit's resistance floor. R_term is the main lever, and each 100 ohm
takes about 0.1 dB off the noise figure at ss_hot and narrows the match.
The table below gives the sweep that set it, with a bypass of 530 um in
place (``signoff sim signoff/wesplit.toml sp noise --samples 0``, extracted
core, the L_in and C_sh of each line's best S11 at the worst corner).

.. table:: Match with the gain switches in place, worst over the five corners

   ============  ======  =====  ===============  ====================
   R_term        L_in    C_sh   S11, worst       NF at ss_hot
   ============  ======  =====  ===============  ====================
   711 ohm       6.6 nH  14 um  -10.22 dB        7.95 dB
   823 ohm       7.0 nH  13 um  -10.69 dB        7.69 dB
   935 ohm       7.0 nH  13 um  -10.34 dB        7.48 dB
   1.05 kohm     7.0 nH  13 um  -10.03 dB        7.31 dB
   ============  ======  =====  ===============  ====================

The bypass was then widened to 600 um, because its resistance between its
terminals, with the diffusion resistance that its channel conductance
leaves out, was 2.00 ohm at ss_hot. With 600 um, R_term of 1.05 kohm and
L_in of 7.1 nH the nominal rows held (7.53 dB at ss_hot, S11 -10.35 dB),
but the range crossings (``make crossings``) missed three limits that the
design without switches met: S11 of -7.83 dB at ss_hot with L_in 5% low,
-7.88 dB at ff_cold with L_in 5% high, and a noise figure of 8.05 dB at
ss_hot with every coil's Q at 7.5. The table below gives the attempts at
those three crossings (``signoff sim signoff/wesplit.toml sp noise --corner
C --samples 0 --at l_in=...`` and ``--at q_coil=7.5``).

.. table:: Attempts at the crossings that the switches cost

   =========  ======  =======  ==================  ==================  ==============
   R_term     L_in    C_sh     S11, ss_hot,        S11, ff_cold,       NF, ss_hot,
                               L_in 5% low         L_in 5% high        Q of 7.5
   =========  ======  =======  ==================  ==================  ==============
   1.05 kohm  7.1 nH  13 um    -7.83 dB            -7.88 dB            8.05 dB
   0.99 kohm  7.1 nH  13 um    -7.99 dB            -7.96 dB            8.13 dB
   1.10 kohm  7.1 nH  13 um    -7.68 dB            -7.81 dB            7.97 dB
   1.10 kohm  7.2 nH  12.5 um  -7.62 dB            -8.01 dB            7.98 dB
   1.10 kohm  7.3 nH  12.5 um  -8.27 dB            -7.36 dB            7.99 dB
   1.10 kohm  7.4 nH  12 um    -8.17 dB            -7.53 dB            8.01 dB
   =========  ======  =======  ==================  ==================  ==============

A lower R_term widens the match and raises the noise figure, and L_in
trades one S11 crossing against the other, so the three cannot all be met
with the L-section alone. The design takes 1.10 kohm, 7.2 nH and 12.5 um,
which meets the noise figure with every coil's Q at 7.5 and S11 with L_in
5% high, and leaves S11 at -7.62 dB at ss_hot with L_in 5% low, listed in
signoff/pending. The switches' capacitance is what is left to take: a
narrower bypass within its 2 ohm, or its junctions reverse-biased in high
gain, are the next attempts. Nominally the noise figure at ss_hot is 7.46 dB
and S11 -10.70 dB at worst (ss_hot), against -12.64 dB without the
switches.

6.4 Gain switches and the pad
-----------------------------

The low-gain mode puts a T pad of about 16 dB between the port's DC block
and C_in, ahead of L_in, so the pair, both tuned common nodes and every bias
line are the same in both modes (PR-1). In high gain a series nfet of
600 um bypasses the pad and the pad's shunt leg is open. In low gain the
bypass is off and an nfet of 200 um closes the shunt leg to vss through a
14.4 pF block. The pad's arms are two 36 ohm res_generic_po resistors,
which have no head, and its shunt leg is 13 ohm with the switch's 3.8 ohm
(tt) and the block's -4.5 ohm.

Each switch's gate is fed through 10 kohm, so that it follows its channel
at 2.44 GHz and the gate's capacitance leaves the port. Its channel is
biased through 10 kohm from the opposite phase, at vss when it is on and at
vdd when it is off. The off bypass in low gain therefore sits 1.62 V or more
below its channel and its junctions are reverse-biased by vdd, against the
0.32 V peak of a 0 dBm input. The DC blocks around the switches hold the
channels apart from the port and from vg, at which rf_x sits through L_in.
The port's block is large (-3.3 ohm), so that C_in sets the L-section's
series arm in both modes and the pad drives it from nearly 50 ohm. With
C_in and the port's block of 7.2 pF each, the pad's side of the L-section
lost the port's block and the step moved 1.7 dB between the corners.

The two inverters that drive the switches run from vdd through 1.1 kohm
with 10.8 pF, with their pfets' wells on the filtered node, because ripple
on the bypass's gate line reaches the port through its gate capacitance. Each inverter is sized to hold its level
against a 10 kohm load, so that the chain cannot latch in the wrong state
(section 10.19).

The table below gives the switches and the step at each corner
(``signoff sim signoff/wesplit.toml switch gainstep --samples 0``). Each
switch's resistance is read between its terminals with a test current in
its own mode.

.. table:: Switches and gain step at each corner

   =======  ==========  ==========  ==============  =============  ==========
   Corner   Bypass on   Shunt on    Gain, high      Gain, low      Step
   =======  ==========  ==========  ==============  =============  ==========
   tt       1.26 ohm    3.79 ohm    16.35 dB        -0.24 dB       16.59 dB
   ss_cold  1.26 ohm    3.77 ohm    15.59 dB        -0.35 dB       15.95 dB
   ss_hot   1.77 ohm    5.30 ohm    15.88 dB        -0.44 dB       16.32 dB
   ff_cold  0.80 ohm    2.39 ohm    16.25 dB        0.08 dB        16.18 dB
   ff_hot   1.53 ohm    4.60 ohm    16.09 dB        -0.38 dB       16.48 dB
   =======  ==========  ==========  ==============  =============  ==========

With every coil's winding capacitance 10% low or high the step lies between
15.29 and 17.29 dB nominally, and over 20 samples its sigma is 0.10 dB, so
the row over the coils' tolerance keeps less than 0.1 dB at each end of its
window (ss_cold, 10% high, and tt, 10% low). The pad's loss moves little between corners, and the
step moves mostly with the high-gain mode's match, whose port voltage
changes by 0.9 dB with the coils' capacitance. The shunt leg was set so
that this spread sits in the middle of the 15 to 17.5 dB window. In low gain
S11 is -16.0 dB at worst and the noise figure 20.0 to 22.0 dB, the pad's
loss added to the high-gain figure.

7 Crossings
===========

``make crossings`` runs the ac, sp, noise and current benches (extracted
core) and the op bench (schematic) at every step of the specification's
ranges, nominal, at the five corners and at the four ends of the passives
against the transistors (ss and ff with the passives both low at -40 C or
both high at 85 C). The steps are the supply ends, every coil 5% low and
high, the winding capacitance 20% low and high, and the kit spiral's Q of
7.5 on every coil.
It writes doc/records/crossings.csv and the table below, which name the
command, the views, the commit and the date. Margins are in mV above
saturation, gds is Mt's, and each of the 14 bias devices is held to 100 mV.

.. include:: records/crossings.rst

Every crossing meets every limit of the specification but one: S11 is
-7.62 dB at ss_hot with L_in 5% low, against -8 dB, a margin that the gain
switches' capacitance took (section 6.3). It is listed in signoff/pending.
Ten crossings miss a bias margin, all at ss_hot_rc_high and all on the gate bias's replica
pfet Mpr, which is 30 mV from triode there (section 10.17). The miss is
listed in signoff/pending. Every other bias device keeps 110 mV or more
(Ms1 at ss_hot_rc_high with L_drn 5% high), and the mixer copy's sink
114 mV (ss_hot). The table below gives the closest
approach of each figure.

.. table:: Closest approach over the crossings (make crossings, nominal)

   ===============  ===============================================  =========  ==========================
   Figure           Crossing                                         Value      Limit
   ===============  ===============================================  =========  ==========================
   CMRR             ss_hot_rc_high, L_tail 5% high                   34.69 dB   at least 30 dB
   Phase imbalance  ff_hot_rc_high, L_tail 5% low                    2.41 deg   at most 2.5 deg
   Noise figure     ss_hot, every coil at the kit spiral's Q of 7.5  7.98 dB    at most 8 dB
   S11              ss_hot, L_in 5% low                              -7.62 dB   at most -8 dB
   Gain             ff_hot_rc_high, L_in 5% high                     12.67 dB   at least 6 dB
   Mt's gds         ss_cold_rc_low, Q of 7.5                         0.871 mS   0.9 mS in the plan's budget
   ===============  ===============================================  =========  ==========================

The coils' winding capacitance 20% off gives 35.37 dB and 2.20 degrees or
better at every corner (ss_hot_rc_high, 20% high). At ss_hot it missed both
rows in the earlier design with coils larger than the kit can draw
(29.58 dB and 2.55 degrees).

8 The equation model
====================

wesplit/model.py predicts the balun's figures from the design's equations
(wesplit/equations.py), with parameters from block simulations at the corner
(wesplit/parameters.py). Each transistor of the core is copied and held at
its operating point, and a short AC run of the copy gives its admittances
(gm, gmb, gds, Cgs, Cgd, Cgb, Cdb, Csb, Cds and Cm). Each passive part is
run alone. The wiring capacitance is read net by net from the extracted
netlist, where each device is found by the nets at its terminals because
the extraction renumbers devices. The bias and the mixer copy enter as
simulated multi-ports with their noise. The equations are the L-section's
step-up and input impedance, each pair's odd- and even-mode half circuits,
Z21odd and the needed Zcp = -Z21odd/2 beside the presented Zcp, the
2gm/G_tail bound, and the noise factor summed from each source. The figures
come from one nodal solution of the small-signal circuit built from named
stamps, and the stability rows from the blocks' multi-ports joined by
scikit-rf (a join tested on an attenuator and a line).

The first cut took gm, gds and the capacitances from each transistor's
operating point and gave 30.9 dB of CMRR at tt against 60.3 dB, because
three terms were missing. Cdb was taken from the charge model's bulk
column, which does not act while the bulk is at vss, so Mt's drain came out
153 fF too large and mistuned the tail. The operating point's gm is the
channel's, about 1.5% above what the terminals see (37.00 against 36.44 mS
for M1 at tt), most likely through the diffusions' resistance, which was
not confirmed.
The drain's charge follows the gate nearly as much as Cgd does (Cm of
44.6 fF against Cgd of 46.5 fF in M1), which a reciprocal Cgd leaves out.
Taking each transistor's admittance matrices whole from the AC run of its
copy closed the gap, and the model now agrees to within 0.022 dB. The needed
Zcp that it prints is the designer's rule, which nulls the even mode exactly
only with the charge referred to the source. Cgb, Cdb and gmb sit on the
bulk, so the nodal solution and not the rule gives the figure.

The needed and presented Zcp at tt on the extracted core are -108 - j482
and 175 - j307 ohm at the tail, and 49 + j897 and 54 - j342 ohm at dnode
(``make model``). They differ from section 1's, which are of the schematic.
A slip of each tail spiral to 0.605 nH for 6.05 nH, planted as a fault,
moves the presented tail Zcp to 2.0 + j1.5 ohm, and the model and the
transistors both read 1.64 dB of CMRR at tt, which row model_cmrr catches
(faults check of ``signoff run signoff/wesplit.toml``). With the coils that
could not be drawn, a swap of L_tail and L_drn was tried as the fault first
and was not caught (CMRR stayed at 35.2 dB or more).

The gain switches enter as two more transistor roles, the bypass and the
pad's shunt switch, each as its admittance matrices at its operating point
in each mode, so each shows its on-resistance or its off capacitance. The
pad's resistors, the DC blocks, the bias resistors and the control filter
are passive parts run alone, and the inverters are left out, with gl and
gl_b tied to the rail that each one's on device gives it. The whole circuit
and the parts are run again in low gain, and the model predicts the
low-gain gain, S11 and noise figure, with the pad's resistors and the
switch channels' noise in the summed noise factor, and the step between
the modes. At tt it gives a step of 16.58 dB against the transistors'
16.59 dB and a low-gain noise figure of 21.14 dB (``signoff sim
signoff/wesplit.toml model --corner tt --samples 0``). Its high-gain noise
figure reads about 0.1 dB below the transistors', for a reason not yet
found.

The model's figures at every corner, beside the transistors', are in
doc/records/model.csv (``make model``). The table below gives them from the
model bench of the sign-off run.

.. table:: Model figures at each corner (extracted core, nominal, ``signoff run signoff/wesplit.toml``)

   ==============================  ======  =======  ======  =======  ======
   Figure                          tt      ss_cold  ss_hot  ff_cold  ff_hot
   ==============================  ======  =======  ======  =======  ======
   CMRR (dB)                       60.26   38.80    39.89   41.41    37.77
   Stage 1 alone (dB)              63.30   38.21    38.43   41.77    38.22
   K, odd mode, least              102.4   90.0     135.5   77.9     124.6
   \|delta\|, odd mode, largest    0.907   0.908    0.904   0.910    0.905
   K, even mode, least             147.1   119.1    254.8   103.2    200.6
   \|delta\|, even mode, largest   0.909   0.910    0.908   0.911    0.909
   Noise figure (dB)               5.74    4.85     7.34    4.18     6.61
   Gain step (dB)                  16.60   15.95    16.33   16.18    16.48
   Noise figure, low gain (dB)     21.19   20.22    21.92   20.09    21.65
   ==============================  ======  =======  ======  =======  ======

The largest \|delta\| is at 0.1 GHz, where the input's DC block and the
output coupling capacitors leave both ports nearly reflecting. With the
compensation at the loads (section 2), stage 1 alone gives 38.2 dB or more
at every corner, and stage 2 adds -2.8 to +1.5 dB. The whole circuit's row
is met at every corner over mismatch (36.76 dB worst, ff_hot sample 14).

9 Tool traps met
================

ngspice's .sp analysis refuses a single port, so the sp bench ends port 2 in
its own 50 ohm resistor apart from the balun. wrs2p then stops with "No Rbase
vector given" unless ``let Rbase = 50`` is set before it.

The resistor's instance parameter temp was read 27 C high in a test deck
(temp=16.85 gave the noise of 317 K). The noise bench therefore makes the
source resistor noiseless with noisy=0 and adds 4kT0R at 290 K in the post.

In a control loop, ``wrdata name_$var.txt`` reads ``var.txt`` as the variable
name. The compression bench writes ``compression_{$dbm}.txt``.

Each analysis in a control block makes a new plot, and vectors of an earlier
plot are reached only by its name (``ac1.r0``), so the sensitivity bench keeps
the value to restore in a string variable. The kit's MOS wrappers already set
delvto for the corner and the mismatch draw, so the bench adds its shift to
the value it reads.

meas prints its raw result whatever the deck echoes, so the current bench
writes its vectors with wrdata and the post prints each figure.

.noise over more than one frequency leaves its integrated plot current, so
the model reaches each spectrum with ``setplot previous`` before writing it.

``ac dec`` spreads its points so that the last one falls on the stop
frequency, while ``noise`` and ``sp`` step exactly 40 a decade from the
start and stop short of it. The first wideband record failed its own check
that the three analyses share one grid, and its stop is now 6.2946271 GHz,
the first point of that grid above 6 GHz.

The seed of each mismatch sample is fixed, but ngspice takes the draws
device by device as it expands the netlist, so a new hierarchy or a new
device (the split into wesplit_match, wesplit_amp and the bias, C_tune)
gives each device another draw. The worst sample of a row can therefore
move between designs whose nominal figures are close.

``signoff sim --at NAME=...`` refuses a parameter that a deck uses only
inside a larger expression, so the two-tone deck copies pin_dbm into
tone_dbm. It does not reach the decks that the model's command writes for
itself (``model --at l_tail=0.96n`` printed the design's figures), so a
trial of the model's fault is made on a copy with the patch applied.

wesplit_coil solves its series resistance from the coil's value, so a coil
that is already capacitive at 2.44 GHz (a 28.5 nH value with a spiral's
capacitance) has no solution and ngspice stops on a parameter of -nan. The
run fails, which is the wanted outcome for a coil that cannot be drawn.

A row of signoff/wesplit.toml that carries its own settings (``at =
{c_wind = [0.9, 1.1]}``) adds its samples to every run of its bench, with
range lines such as ``ac tt c_wind=0.9 mismatch`` and folders such as
``tt_c_wind_0.9_sample_N``. benches/mismatch.py read every sample folder and
the last range line of a corner, so its first 100-sample record mixed the
coil-tolerance samples into the five corners and failed its own check of
the printed range. It now reads only its case's own folders and line
(tests/test_mismatch.py). The datasheet's reader of values.csv stopped on
the same wheres and on the three-sigma row's ``tt, 3sigma of 20 samples``,
and reads both now.

signoff sim shortens a bench line of more than 30 figures to ``and N
more``, which wesplit.simout cannot read, so the model's command prints 28
figures and keeps the rest in model.json.

A sign-off run hashes its decks, netlists and drawing but not the project's
own readers and model, so the datasheet names the last commit that changed
either.

The low-gain rows (``at = {gain_low = 1}``) add a line at gain_low=1 to
every run of the ac, sp, noise, current and compression benches, so
``make typical`` first printed the low-gain S11 and noise figure as the
typical ones, and ``make crossings`` judged all 94 crossings on the
low-gain noise figure of about 20 dB. wesplit.simout and the crossings now
read only the lines of the settings that they ran with, and ``make
corners`` names its supply and temperature to the reader
(tests/test_simout.py, tests/test_crossings.py).

``signoff sim --at NAME=...`` also refuses a parameter that only a listed
cell uses, such as a size in spice/wesplit_input.spice, so the sweeps of
the match and the pad moved each size into spice/wesplit.spice as a
parameter for the trial and back into the cell as a number.

A run of the compression bench over both modes (``--at gain_low=0,1``)
exits 1 because row ip1db_low judges the high-gain point against the
low-gain limit. The compression record notes that exit by the row's name
rather than failing on it.

The gain switches' on-resistance read as the inverse of the channel
conductance at the operating point leaves out the diffusion resistance
that the kit's model puts outside the channel (section 10.19). The switch
bench forces a test current between the switch's own nets, which ngspice
connects from the top level by their full names
(``xdut.xmatch.xinput.sw_a``).

10 Design failures
==================

Each failure met in the design is kept below with its cause and its fix.
Those of earlier designs say so.

10.1 Tail capacitance bounded stage 1 near 30 dB
------------------------------------------------

In an early design a tail sink of 500 x 1 um at a tail of 0.48 V held stage
1 to 30.3 dB at the best L_tail, through its gds of 0.79 mS and the loss of
the coil that resonated its drain capacitance. A coil's parallel loss is
omega C / Q of the capacitance that it resonates, so a wide sink costs
twice. Mt was cut to 300 x 1 um and the tail raised to 0.60 V, which gave
35.6 dB for the whole circuit in the signoff run.

10.2 Noise figure of 7.6 dB at tt
---------------------------------

With R_term of 300 ohm the noise bench gave 7.56 dB at tt, against the
budget's 5.5 dB. A breakdown of .noise put R_term at 24% of the added noise,
M1 and M2 at 38%, the followers and their sinks at 22% and the input coil at
6%. A higher termination lowers the share of every source behind the gate,
so R_term was raised (610 ohm gave 5.92 dB at tt in the signoff run). It is
now 711 ohm (section 6.3).

10.3 Supply ripple at 2.44 GHz
------------------------------

After the termination was raised, ripple_2g44 read -29.5 dB at tt, because
ripple on the drains and on dnode reaches the driven gate through Cgd and
becomes a differential input. RC filters on the load supply and at the
supply end of L_drn fixed it. C_drn stays on the supply side, because
ripple through it partly cancels the ripple that reaches dnode through
L_drn (moved to vss it cost 5 dB, -37.4 against -32.6 dB at tt, nominal).

10.4 Replica settling
---------------------

A first replica held its source at the tail voltage with a res_high_po
resistor, which charges every capacitor on vg, so vg settled in 1.32 us at
ff_cold, beyond the 1 us allowed after en rises. A diode-connected nfet
replaced the resistor and settles vg well inside the microsecond.

10.5 Mixer copy at a quarter of its current (RV-1)
--------------------------------------------------

The mixer copy's gates sat at a fixed 0.8 V, near threshold, so its shared
sink was in triode and the pair drew 0.75 mA at tt and 0.39 mA at ss_cold
instead of 3 mA. Its gate bias now comes from a replica, one pair finger at
the pair's current density, and the current bench prints 2.88 to 2.95 mA
over the five corners (``signoff sim signoff/wesplit.toml current --corner
C``, schematic).

10.6 The loads' heads set the common-mode spread (RV-2)
-------------------------------------------------------

Each load was one 5.73 by 0.48 um res_high_po, mostly contact head, whose
mismatch is 0.063/sqrt(w), and the sensitivity bench gave the loads 99.6% of
the common-mode variance at tt. Each load became four 5.73 by 5.77 um
segments in parallel at the same 100 ohm, which cut its sigma from about
1.5% to 0.25% and the loads' share to 84% in that design (section 4).

10.7 Follower sinks out of saturation at ss_hot (RV-3)
------------------------------------------------------

The follower sinks, 75 x 1 um under nfet_01v8 followers, sat 10 mV above
saturation at ss_hot and 13 mV at ss_cold (op bench). The followers are now
nfet_01v8_lvt, whose lower threshold raises their sources, and the sinks are
150 x 1 um. The lvt device's larger threshold mismatch moves only a
follower's DC level, because its sink holds the current (section 3).

10.8 A zero gate resistance gave a false operating point
--------------------------------------------------------

The gate resistors were first written with a value of 0. ngspice replaces a
zero resistor with 1e-12 ohm, and the operating point then converged at tt
with vg near 0.33 V and the pair off, with no warning. The gate resistance
is now a computed value that is never zero (section 6.2).

10.9 Phase imbalance at ff_hot (RV-4)
-------------------------------------

In the design with coils larger than the kit can draw, the quadrature part
of the residual at ff_hot reached 17.7e-3 at 2.40 GHz, 2.03 degrees nominal
and 2.55 degrees in the worst of 20 samples. Raising L_tail moves it down at
every corner, and the retuning for the wider pair centred it near
1.1 degrees (worst of 20 samples, schematic).

10.10 Coils larger than any spiral of the kit (RV3-9)
-----------------------------------------------------

The earlier design had L_tail of 24.5 nH and L_drn of 28.5 nH, 2.5 and 2.9
times the kit's largest spiral, and met the stretch rejection at 40.1 dB at
tt (``signoff sim signoff/wesplit.toml ac --corner C --samples 0 --at
l_tail=... --at l_drn=...``, extracted core). The coil model was defined by
its bare inductance. With a spiral's 205 fF across them the coils would
resonate at 2.25 and 2.08 GHz and look capacitive in the band. Every coil is
now at most 9.9 nH and carries the kit spiral's parasitics (section 1.1),
which with nothing else retuned gave 28.4 dB at tt. With L_tail of 9.6 nH
and L_drn of 9.9 nH tuned on MIM in the drawn core, the worst CMRR over 20
samples fell from 34.57 to 31.22 dB (ss_hot sample 8) and the worst phase
imbalance rose by 0.31 degrees to 2.05 degrees (``signoff sim
signoff/wesplit.toml ac --corner C --at l_tail=...``). The coils took 2.1 dB
of that and the lower tail of section 10.12 1.7 dB, and the retune of L_tail
gave 0.5 dB back. The compensation of section 2 recovered it.

10.11 The dnode tank carried supply ripple into the band
--------------------------------------------------------

With the drawable coils alone, ripple_2g44 read -21 to -28 dB nominal over
the corners. The dnode tank resonated at 2.46 to 2.53 GHz, driven through
C_drn from the bare vdd. C_drn was returned to vdd_drn, the filtered end of
L_drn, and both supply filters were stiffened. A hump near 2.2 GHz, 1.5 to
2.9 dB above the 2.44 GHz figure and driven from the drains, remained until
the load filter of section 10.17. The design with coils larger than the kit
can draw had peaked at -24.4 dB (ss_cold, 1.98 GHz).

10.12 Gate bias out of saturation, and its price in rejection (RV3-10)
----------------------------------------------------------------------

The gate replica's pfet XMPR sat 134 mV into triode at ss_cold and 141 mV at
ss_hot, so vg followed vdd there. A copy of M1 on a diode at the tail
voltage needs vg near 1.65 V, and at 1.62 V the pfet can give at most 1.43
to 1.46 V with 100 mV above its saturation voltage. vg is now set by one
nfet diode in strong inversion on a res_high_po resistor, whose drifts
cancel, at 1.41 to 1.43 V. XMPR is fed from its own wide pfet diode with
84 uA, so that vg settles within 1 us of en rising, and keeps 110 mV or
more (section 3). The price is the tail voltage, which fell from 0.75 to
0.56 V at tt, so Mt's gds rose and the nominal CMRR fell by 1.9 dB at tt and
ss_cold and 2.4 dB at ss_hot (``signoff sim signoff/wesplit.toml ac --corner
C --samples 0`` before and after, extracted core).

10.13 Stage 1 alone no longer met the CMRR row at ss_hot
--------------------------------------------------------

The architecture's budget has stage 1 meet the CMRR row by itself. In the
earlier design with drawable coils and equal loads, the model's
stage1_cmrr_db was 29.4 dB at ss_hot (``signoff run signoff/wesplit.toml``,
model bench, nominal), because of the tail's conductance (section 5). The
coil's loss through C_blk was 0.52 mS against 0.24 to 0.29 mS with the coils
that could not be drawn, and Mt's gds 0.85 mS at ss_hot. The compensation at
the loads (section 2) fixed it, and stage 1 alone now gives 38.2 dB or more
at every corner (section 8).

10.14 The coils' Q as the top level stated it (RV4-5)
-----------------------------------------------------

The top level's header said that every coil had a terminal Q of q_coil, but
the kit's resistance floor held the earlier L_tail to a Q of 8.2 and L_drn
to 7.6 at a q_coil of 10 (section 1.1). The crossing that sets q_coil to 7.5
was therefore read as moving L_in alone. It moves every coil, because 7.5
lies below the floor's Q of each (test_kit_q_crossing_reaches_every_coil,
``.venv/bin/python -m pytest tests/test_coil.py``). The header now gives
each coil's Q and the crossing's reach.

10.15 Settling from enable (RV4-5)
----------------------------------

Every transient that starts from enable assumed that the balun had settled
1 us after en rises, and no bench measured it. The function bench now reruns
its first microsecond without the tone and prints the time after en rises at
which the tail voltage and the differential output stay within 1% of their
final levels (1% of its largest departure for the AC-coupled output). The
table below gives the figures (``signoff sim signoff/wesplit.toml
function --corner C``, extracted core).

.. table:: Settling from en rising to within 1% (function bench)

   =======  =====================  ====================================
   Corner   Tail (settle_tail_ns)  Differential output (settle_diff_ns)
   =======  =====================  ====================================
   tt       832.3 ns               684.8 ns
   ss_cold  936.8 ns               768.1 ns
   ss_hot   721.7 ns               615.3 ns
   ff_cold  928.1 ns               742.9 ns
   ff_hot   717.0 ns               603.3 ns
   =======  =====================  ====================================

The worst is 936.8 ns at ss_cold, set by the tail. That is too little margin
to hold a row at 1 us, so the figure is printed and gates nothing, and a
count in the control logic must be sized from these figures.

10.16 Outputs above the supply on disable (RV4-5)
-------------------------------------------------

When en falls, the follower sources rise toward the drains, and the coupling
capacitors carry that step onto out_p and out_n. The table below gives the
outputs and the mixer copy's largest gate voltages, from the quiet run of
the function bench (``signoff run signoff/wesplit.toml``, extracted core).

.. table:: Outputs on disable (function bench)

   =======  ==========  ==========  ==========  ============  ===========
   Corner   At rest     Peak over   Lowest      Mixer         Mixer
            over vdd    vdd         under vss   gate-source   gate-drain
   =======  ==========  ==========  ==========  ============  ===========
   tt       -236 mV     51 mV       -1563 mV    1.057 V       0.051 V
   ss_cold  59 mV       339 mV      -1679 mV    1.125 V       0.159 V
   ss_hot   -90 mV      147 mV      -1530 mV    1.081 V       -0.033 V
   ff_cold  -389 mV     -59 mV      -1591 mV    1.027 V       0.121 V
   ff_hot   -537 mV     -255 mV     -1443 mV    0.986 V       -0.075 V
   =======  ==========  ==========  ==========  ============  ===========

No disable sequence could hold the outputs within the balun's supply at
ss_cold, where the mixer's own gate bias rests 59 mV above 1.62 V even while
enabled. The kick is harmless, because no junction joins out_p or out_n and
the kick is common mode, so the mixer pair's gate voltages stay well inside
the oxide's 1.8 V.

10.17 Bias devices near triode with ss devices at 85 C and passives high (CM-2)
-------------------------------------------------------------------------------

At ss devices at 85 C with resistors and capacitors high (ss_hot_rc_high)
the follower sink Ms1 was 37 mV from triode and the gate bias's replica
pfet Mpr 30 mV (op bench, schematic). Both come from the resistors' high
corner. The load filter's 29 ohm dropped 170 mV more, which took the drains
and the followers' sources as low as at ss_cold while the sinks needed their
hot saturation voltage. The load filter became five strips of 17 ohm with
145 pF (a drop of 100 mV at tt), and Ms1 now keeps 110 mV there. Its larger
capacitor also removed the ripple hump near 2.2 GHz (RV4-4, section 5.1).

Mpr is not recovered. The resistor's high corner lifts vg from 1.42 to
1.50 V, which leaves Mpr 120 mV under a 1.62 V supply. Mt needs vg of about
1.36 V or more for its 100 mV at ss_hot, and Mpr about 1.43 V or less, so
the resistor's 80 mV is wider than the 70 mV of window between Mt's and
Mpr's margins. A lower vg would raise Mt's gds, which sets the tail's
conductance (section 5), and a diode of more drop would lose the
temperature balance of section 10.12. Mpr still carries 79.6 uA against
82.5 uA at ss_hot (op bench, schematic), and every row is met there (CMRR
37.24 dB nominal, make crossings). The shortfall is listed in
signoff/pending. A gate bias referred to a bandgap, with a resistor of the
same type in its reference, would remove it.

10.18 Design failures in the drawing
------------------------------------

Dummy fingers with diffusion, shorted to the tail, gave 28.8 dB at tt on the
extracted core of the design with coils larger than the kit can draw,
because Magic put the whole tail junction area on a device whose source and
drain are the same net. The dummies are now poly only, so the outer pair
fingers see the diffusion edge, which the extracted netlist does not model.

The tail's wiring to vss first read 60 fF in the extraction. Narrower drain
lanes for Mt kept away from the vss lanes, less metal over Mt and no wide
metal4 above C_blk brought it to about 33 fF, with the tail straps crossing
both drain lanes equally.

With the 192 um pair simulated at the junction areas of a 128 um device,
the least CMRR over the corners read 1.3 dB higher, so the pair's source
diffusions are shared between fingers and kept at the contacted minimum.

The npc strip over each row of the pair's gate bars ended at the outer
dummy bars' poly, 0.055 um beyond their outer poly contacts, against the
0.1 um of the kit's rule licon.15, at eight contacts. The sign-off's DRC
passed it (section 6). The strip now reaches 0.1 um beyond the outer bars'
contacts, and tests/test_layout_rules.py holds every poly contact to the
rule. The extracted netlist is the same as before.

10.19 Design failures of the gain switches
------------------------------------------

The first bypass was given the junction area of one finger (ad of 1.45 um2
for 106 fingers). With the drawn area of 76.85 um2 each side, the noise
figure at ss_hot rose from 7.52 to 8.01 dB at the same match, and no L_in
or C_sh met both rows. R_term was raised from 711 ohm to 1.05 kohm, and later 1.10 kohm
(section 6.3).

The inverters first ran from vdd through 5.3 kohm, at the minimum size. At
ss_hot the operating point settled with the supply node at 1.34 V and both
phases half high, the shunt switch on and loading gl_b through its 10 kohm
bias resistor, so the high-gain mode read the low-gain figures. The filter
resistor is now 1.1 kohm and each inverter four times wider.

With the inverters on vdd directly, the supply ripple at 2.44 GHz rose from
-40.6 to -33.9 dB at tt, through the bypass's gate capacitance and its
10 kohm gate resistor. The filtered supply brought it to -40.0 dB, and the
pfets' wells, still on vdd, carried ripple past the filter through their
junctions until they were moved to the filtered node (-40.8 dB). The
equation model, which leaves the inverters out, read 1.3 dB better than
the transistors until then.

The bypass's resistance was first read as the inverse of its channel
conductance, 1.76 ohm at ss_hot for 530 um. Between its terminals it was
2.00 ohm, because the kit's model puts the diffusion resistance outside the
channel. The switch bench now forces a test current across each switch,
and the bypass is 600 um.

With the switch channels biased through 10 kohm, the change into high gain
took 0.511 us at tt (settle bench), against 0.5 us, because the bypass
turns on only once its channel has fallen from vdd to below its threshold,
against 38 pF on the channel's nodes. The bias resistor at sw_a is now
3.3 kohm. That first left gl sagging to 0.7 V at ss_cold under the
charging current, through the 1.1 kohm supply filter, and the shunt switch
half on for 200 ns. The filter is now 324 ohm with 21.6 pF and gl's stage
four times wider, and the change takes 0.23 us at worst (ss_cold, into high
gain). As the shunt switch turns on, its drain falls by vdd and pulls the
channel nodes to about -0.5 V through the 14.4 pF block for some 40 ns, so
the bypass conducts briefly and its junctions are forward-biased during
the change. The output is then between the two gains, inside the settling
time. In steady low gain at 0 dBm the channel stays 1.30 V or more above
vss and 1.40 V or more above the gate (rows bypass_junction_low and
bypass_off_low).

The pad's resistors were first drawn at 2 by 1.5 um and 4 by 1.1 um. The
poly's mismatch of 12% over the square root of the area gave the low-gain
gain a sigma of 0.61 dB over 20 samples at tt, and the step would have left
its window. At 12 by 9 um and 24 by 6.3 um the step's sigma is 0.10 dB.

The planted slip of R_term (its length a decade short) was aimed at row
s11. With the switches in place and R_term at 1.10 kohm the slip leaves S11
near -10 dB at every corner, so it was no longer caught there. It now
raises the noise figure to 12.9 dB at ss_hot and is aimed at row
noise_figure (``signoff sim signoff/wesplit.toml noise`` on a copy with the
patch applied, and the faults check of the sign-off run).

The first two-tone record of the low-gain mode took its tones 16 dB above
the high-gain powers, from -34 dBm. The third-order product at -34 dBm lay
near the numerical floor (-133 dBm), the first slope read 3.25, and the fit
found no range. The low-gain powers now start at -29 dBm, and the fit holds
from -29 to -4 dBm (``make twotone``, doc/records/iip3.csv).
