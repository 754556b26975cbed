======================
wesplit design notes
======================

1 Tuning of the common nodes
============================

Both elements are set from Y_elem = 1/Zcp - Y_node, where Zcp = -Z21odd/2 of
the pair's odd-mode half circuit and Y_node is what the common node already
holds. The tuning bench (``make tuning``, that is ``signoff sim
signoff/wesplit.toml tuning --corner tt``) copies M1, Mt and Mf1 at the whole
circuit's operating point and prints the values below. Susceptances are
positive for a capacitive node.

.. list-table:: Common-node record at tt, 2.44 GHz
   :header-rows: 1

   * - Quantity
     - Tail (stage 1)
     - dnode (stage 2)
   * - -Z21odd/2
     - -110 - j753 ohm
     - 33 + j793 ohm
   * - Susceptance that the node needs, Im(1/Zcp)
     - +1.30 mS
     - -1.26 mS
   * - Node's own admittance
     - 0.66 mS + j4.25 mS
     - +j0.60 mS
   * - Element needed, Im(1/Zcp - Y_node)
     - -2.95 mS
     - -1.86 mS
   * - Element as built
     - 0.28 mS - j2.71 mS
     - 0.24 mS - j0.82 mS
   * - Parts
     - C_blk 3.6 pF, L_tail 25 nH
     - C_drn 0.1 pF, L_drn 27 nH

The tail holds about 275 fF against the 2Cgd of 85 fF that it must keep, so
the first element is inductive. With C_blk the tail tank resonates just
below the band and leaves a net capacitance at 2.44 GHz, as the element rule
asks. The built tail element is within 8% of the computed one. A sweep of
L_tail on the whole circuit at tt put the CMRR maximum between 24 and 26 nH,
so 25 nH was kept.

The follower node is different. The computed element is -1.86 mS, but the
coil's own loss of 0.24 mS is of the same order, and the null is shallow and
is not where the lossless rule puts it. L_drn was therefore chosen by sweeping
the whole circuit's CMRR at tt with C_drn of 0.1 pF. The sweep put the best
value at 25 to 27 nH (36.9 dB against 33.4 dB at 22 nH), and 27 nH was kept on
the flat side of the null. Without C_drn the same null needs about 60 nH, which
is too large for an integrated coil. Stage 1 alone gives 34.4 dB in that sweep,
so stage 2 adds about 2 dB at tt. The sweeps were exploratory ngspice runs with
fixed bias voltages in place of wesplit_bias and are not committed.

2 Design failures
=================

2.1 Tail capacitance bounded stage 1 near 30 dB
-----------------------------------------------

The first tail sink was 500 x 1 um at a tail of 0.48 V. Its gds of 0.79 mS and
the loss of a coil that resonated its large drain capacitance held stage 1 to
30.3 dB at the best L_tail. The cause is that the coil's parallel loss is
omega C / Q of the capacitance that it resonates, so a wide sink costs twice.
Mt was cut to 300 x 1 um and the tail raised to 0.60 V, which gave 35.1 dB in
the same exploratory sweep, and 35.6 dB for the whole circuit in the signoff
run.

2.2 Noise figure of 7.6 dB at tt
--------------------------------

With R_term of 300 ohm the noise bench gave 7.56 dB at tt, against the
budget's 5.5 dB. A breakdown of .noise showed R_term at 24% of the added
noise, M1 and M2 at 38%, the followers and their sinks at 22% and the input
coil at 6%. Stepping up to a higher termination lowers the share of every
source behind the gate. R_term of 500 ohm gave 6.38 dB at tt but 8.18 dB at
ss_hot in the signoff run, and 610 ohm with C_sh of 11.5 x 11.5 um and L_in of
9.5 nH gives 5.92 dB at tt and 7.63 dB at ss_hot, with S11 of -11.2 dB there.

2.3 Supply ripple at 2.44 GHz
-----------------------------

After the termination was raised, ripple_2g44 read -29.5 dB at tt. Ripple on
the drains reaches the driven gate through Cgd, and the gate now sees about
300 ohm while g_n is bypassed, so the ripple becomes a differential input.
Ripple on dnode reaches the drains through the followers' Cgd and takes the
same path. With the load filter's capacitor doubled the figure read -34.0 dB,
and feeding L_drn from a quiet supply as well moved it to -43.3 dB, which
showed the dnode path to be the larger one. The fix is two RC
filters: 25 ohm and 29 pF on the load supply inside wesplit_stage1, and 25 ohm
and 20 pF at the supply end of L_drn in the top level. The worst of 20 samples
is now -36.3 dB.

2.4 Replica settling
--------------------

A first replica held its source at the tail voltage with a res_high_po
resistor. vg then settled in 1.1 us at tt and 1.32 us at ff_cold, beyond the
1 us allowed after en rises, because the resistor charges every capacitor on
vg. The resistor was replaced by a diode-connected nfet_01v8_lvt, whose lower
impedance settles vg in about 0.64 us in the top level and holds the tail
between 0.57 and 0.64 V over the corners.

3 Tool traps met
================

ngspice's .sp analysis refuses a single port, so the sp bench ends port 2 in
its own 50 ohm resistor apart from the balun. wrs2p then stops with "No Rbase
vector given" unless ``let Rbase = 50`` is set before it.

The resistor's instance parameter temp was read 27 C high in a test deck
(temp=16.85 gave the noise of 317 K). The noise bench therefore makes the
source resistor noiseless with noisy=0 and adds 4kT0R at 290 K in the post.

In a control loop, ``wrdata name_$var.txt`` reads ``var.txt`` as the variable
name. The compression bench writes ``compression_{$dbm}.txt``.

4 Open points
=============

At ss_cold the follower sources sit at 0.26 V (bench current), only 13 mV
above the sinks' saturation voltage of 0.25 V read from the operating point
there. Every row holds at that corner, but the margin is listed in
signoff/pending for the corner work.
