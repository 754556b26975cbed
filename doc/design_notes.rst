======================
wesplit design notes
======================

1 Tuning of the common nodes
============================

Both elements are set from Y_elem = 1/Zcp - Y_node, where Zcp = -Z21odd/2 of
the pair's odd-mode half circuit and Y_node is what the common node already
holds. The tuning bench (``make tuning``, that is ``signoff sim
signoff/wesplit.toml tuning --corner tt --schematic``) copies M1, Mt and Mf1 at the whole
circuit's operating point and prints the values below. Susceptances are
positive for a capacitive node. The record is of the schematic, whose nodes
hold junctions but no wiring, with the coils as tuned on the extracted core
(section 6.4).

.. list-table:: Common-node record at tt, 2.44 GHz (schematic, make tuning)
   :header-rows: 1

   * - Quantity
     - Tail (stage 1)
     - dnode (stage 2)
   * - -Z21odd/2
     - -89 - j498 ohm
     - 33 + j977 ohm
   * - Susceptance that the node needs, Im(1/Zcp)
     - +1.95 mS
     - -1.02 mS
   * - Node's own admittance
     - 0.48 mS + j4.40 mS
     - +j0.36 mS
   * - Element needed, Im(1/Zcp - Y_node)
     - -2.46 mS
     - -1.38 mS
   * - Element as built
     - 0.29 mS - j2.77 mS
     - 0.23 mS - j0.70 mS
   * - Parts
     - C_blk 3.6 pF, L_tail 24.5 nH
     - C_drn 0.1 pF, L_drn 28.5 nH

The built tail element is 0.3 mS more inductive than the schematic's node
needs, and the drawn core's wiring on the tail takes that up.

The tail holds about 300 fF against the 2Cgd of about 130 fF that it must
keep, so the first element is inductive. With C_blk the tail tank resonates
below the band and leaves a net capacitance at 2.44 GHz, as the element rule
asks. L_tail was then set by sweeping the whole circuit over the five corners,
because one value must serve them all (section 5).

The follower node is different. The coil's own loss of 0.22 mS is of the same
order as the element that the node needs, and the null is shallow and is not
where the lossless rule puts it. L_drn was therefore chosen on the whole
circuit. Below about 26 nH the dnode tank resonates in the band and the
rejection at ss_hot falls to 30 dB, so L_drn sits on the inductive side at
30 nH, where every corner is flat. Without C_drn the same null needs about
60 nH, which is too large for an integrated coil.

2 Design failures
=================

2.1 Tail capacitance bounded stage 1 near 30 dB
-----------------------------------------------

The first tail sink was 500 x 1 um at a tail of 0.48 V. Its gds of 0.79 mS and
the loss of a coil that resonated its large drain capacitance held stage 1 to
30.3 dB at the best L_tail. The cause is that the coil's parallel loss is
omega C / Q of the capacitance that it resonates, so a wide sink costs twice.
Mt was cut to 300 x 1 um and the tail raised to 0.60 V, which gave 35.1 dB in
an exploratory sweep, and 35.6 dB for the whole circuit in the signoff run.

2.2 Noise figure of 7.6 dB at tt
--------------------------------

With R_term of 300 ohm the noise bench gave 7.56 dB at tt, against the
budget's 5.5 dB. A breakdown of .noise showed R_term at 24% of the added
noise, M1 and M2 at 38%, the followers and their sinks at 22% and the input
coil at 6%. Stepping up to a higher termination lowers the share of every
source behind the gate. R_term of 500 ohm gave 6.38 dB at tt but 8.18 dB at
ss_hot in the signoff run, and 610 ohm with a larger C_sh gave 5.92 dB at tt
and 7.63 dB at ss_hot.

2.3 Supply ripple at 2.44 GHz
-----------------------------

After the termination was raised, ripple_2g44 read -29.5 dB at tt. Ripple on
the drains reaches the driven gate through Cgd, and the gate sees a few
hundred ohms while g_n is bypassed, so the ripple becomes a differential
input. Ripple on dnode reaches the drains through the followers' Cgd and takes
the same path. The fix is two RC filters, one on the load supply and one at
the supply end of L_drn, both in the top level.

Two later changes moved this row again. Moving C_drn from vdd to vss, to save
the core a supply port, cost 5 dB (-37.4 against -32.6 dB at tt, nominal),
because ripple through C_drn partly cancels the ripple that reaches dnode
through L_drn. C_drn therefore stays on vdd. Widening the pair to 192 um
raised Cgd, and the load filter's capacitor was doubled to 58 pF, which
moved the row from -32.6 to -38.3 dB at tt (nominal). Doubling the L_drn
filter instead gave only -33.2 dB.

2.4 Replica settling
--------------------

A first replica held its source at the tail voltage with a res_high_po
resistor. vg then settled in 1.1 us at tt and 1.32 us at ff_cold, beyond the
1 us allowed after en rises, because the resistor charges every capacitor on
vg. The resistor was replaced by a diode-connected nfet, whose lower
impedance settles vg well inside the microsecond.

2.5 Mixer copy at a quarter of its current (RV-1)
-------------------------------------------------

The mixer copy's gates sat at a fixed 0.8 V, near threshold, so its shared
sink was in triode and the pair drew 0.75 mA at tt and 0.39 mA at ss_cold
instead of 3 mA. The copy now takes its gate bias from a replica, one pair
finger at the pair's current density standing on a resistor that holds its
source where the tail must sit, so the sink stays in saturation. The current
bench prints the copy's pair current, 2.88 to 2.95 mA over the five corners
(``signoff sim signoff/wesplit.toml current --corner C``, schematic), and the
op bench gives its sink a margin of 114 mV or more above saturation.

2.6 The loads' heads set the common-mode spread (RV-2)
------------------------------------------------------

Each load was one 5.73 by 0.48 um res_high_po, mostly contact head, whose
mismatch is 0.063/sqrt(w). The sensitivity bench (section 4) gave the loads
99.6% of the common-mode variance at tt, with a sigma of 60% of the nominal
residual. Each load is now four 5.73 by 5.77 um segments in parallel at the
same 100 ohm, which cuts its sigma from about 1.5% to 0.25%. The loads' share
fell to 84%, and the sigma to 10% of the nominal residual.

2.7 Follower sinks out of saturation at ss_hot (RV-3)
-----------------------------------------------------

The follower sinks were 75 x 1 um under nfet_01v8 followers, and sat 10 mV
above saturation at ss_hot and 13 mV at ss_cold (op bench). The followers
are now nfet_01v8_lvt, whose lower threshold raises their sources, and the
sinks are 150 x 1 um, which lowers their saturation voltage. The lvt
device's larger threshold mismatch costs little, because a follower's
threshold moves only its DC level while its sink holds the current.
Section 3 gives every margin.

2.8 A zero gate resistance gave a false operating point
-------------------------------------------------------

The gate resistors of the top level were first written with a value of 0.
ngspice replaces a zero resistor with 1e-12 ohm, and the operating point then
converged at tt to a state with vg near 0.33 V and the pair off, with no
warning. The gate resistance is a computed value that is never zero.

2.9 Phase imbalance at ff_hot (RV-4)
------------------------------------

With the landed tuning the quadrature part of the residual at ff_hot reached
17.7e-3 at 2.40 GHz, which is 2.03 degrees nominal and 2.55 degrees in the
worst of 20 samples. The quadrature part moves with the corners (its sign
differs between ss_cold and ff_hot) and falls across the band. Raising L_tail
moves it down at every corner, and the retuning of section 5 centred it, so
that the worst of 20 samples is near 1.1 degrees on the schematic.

3 Saturation margins
====================

The op bench (``signoff sim signoff/wesplit.toml op --corner C``, schematic,
nominal) gives each device's drain-source voltage less its saturation
voltage, read from the operating point. The table below gives the margins in
mV, and Mt's gds.

.. list-table:: Margins above saturation (mV), schematic
   :header-rows: 1

   * - Corner
     - M1, M2
     - Mt
     - Mf1, Mf2
     - Ms1, Ms2
     - Mixer copy sink
     - Mt gds (mS)
   * - tt
     - 508
     - 439
     - 828
     - 383
     - 236
     - 0.36
   * - ss_cold
     - 430
     - 387
     - 956
     - 169
     - 342
     - 0.41
   * - ss_hot
     - 468
     - 281
     - 785
     - 189
     - 114
     - 0.50
   * - ff_cold
     - 628
     - 548
     - 852
     - 610
     - 365
     - 0.34
   * - ff_hot
     - 718
     - 402
     - 683
     - 634
     - 135
     - 0.38

Every sink and the pair are 100 mV or more above saturation at ss_hot and
ss_cold.

4 Mismatch sensitivity
======================

The sensitivity bench (``signoff sim signoff/wesplit.toml sensitivity
--corner C --schematic``) moves one matched device at a time by one sigma of
the kit's own mismatch (threshold for MOS, head and body for res_high_po,
area for MIM), reads the change of the residual (v+ + v-)/(v+ - v-) at
2.44 GHz, and gives each pair its share of the summed variance. The sigmas
are taken from the kit's mismatch coefficients in the deck itself. The
mixer copy's devices are counted because the mismatch samples vary them too.

.. list-table:: Share of the common-mode variance (%), schematic
   :header-rows: 1

   * - Pair
     - tt
     - ss_hot
   * - Loads RL1, RL2
     - 84.5
     - 46.3
   * - Pair M1, M2
     - 3.9
     - 24.8
   * - Followers Mf1, Mf2
     - 2.3
     - 19.5
   * - Mixer copy bias resistors
     - 6.9
     - 7.4
   * - Mixer copy pair
     - 2.3
     - 1.2
   * - Follower sinks Ms1, Ms2
     - 0.2
     - 0.8
   * - Coupling capacitors Cc1, Cc2
     - under 0.01
     - under 0.01
   * - Gate bias resistors R_term, R_gn
     - under 0.01
     - under 0.01

The summed sigma is -19.9 dB of the nominal residual at tt and -21.7 dB at
ss_hot, so the spread over mismatch is small beside the nominal residual,
which is set by conductance (section 5).

5 Residual common mode and the tail's conductance
=================================================

No reactance cancels conductance at a common node, so the residual splits
into a part in phase with the differential output, set by conductance, and a
part in quadrature, set by tuning. The ac bench prints both
(cm_in_phase_db and cm_quadrature_db, in dB below the differential output).
The tuning bench gives the tail's conductance by its parts: Mt, read at
2.44 GHz (its DC gds beside it), and the element, which is the loss of
L_tail at a Q of 10 with C_blk. The ideal tail impedance -Z21odd/2 itself has
a negative real part near -1/(2gm), which cannot be built, so the conductance
that sets the bound is G_tail less that negative part, and stage 1 is bound
near 2gm/(G_tail - Re(1/Zcp)).

The table below was taken on the schematic before the core was drawn, with
its estimated wire loads and with L_tail of 29 nH and L_drn of 30 nH (benches
tuning and ac at each corner, nominal).

.. list-table:: Tail conductance and residual at 2.44 GHz, schematic, nominal
   :header-rows: 1

   * - Corner
     - gm (mS)
     - Mt (mS)
     - Mt gds (mS)
     - Element (mS)
     - Re(1/Zcp) (mS)
     - Bound (dB)
     - CMRR (dB)
     - In phase (dB)
     - Quadrature (dB)
   * - tt
     - 36.7
     - 0.48
     - 0.36
     - 0.24
     - -0.35
     - 36.7
     - 38.2
     - -38.2
     - -57.9
   * - ss_cold
     - 39.1
     - 0.57
     - 0.41
     - 0.24
     - -0.36
     - 36.5
     - 36.0
     - -36.6
     - -44.5
   * - ss_hot
     - 32.9
     - 0.66
     - 0.50
     - 0.24
     - -0.40
     - 34.0
     - 35.3
     - -35.8
     - -44.9
   * - ff_cold
     - 45.2
     - 0.43
     - 0.34
     - 0.24
     - -0.28
     - 39.6
     - 38.2
     - -40.1
     - -42.7
   * - ff_hot
     - 35.5
     - 0.47
     - 0.38
     - 0.24
     - -0.33
     - 36.6
     - 39.0
     - -41.0
     - -43.3

The in-phase part sets the rejection at tt and at the slow corners, and the
quadrature part at the fast ones. Stage 2 adds about 3 dB at tt: the drains
alone give 35.0 dB, in phase -35.2 dB.

5.1 Retuning for the wider pair
-------------------------------

The pair went from 128 to 192 um, and the replica's diode from an lvt to a
regular nfet_01v8, which raised the tail from 0.59 to 0.75 V at tt and cut
Mt's gds. Both coils were then swept over the five corners with ``signoff
sim signoff/wesplit.toml ac --corner C --samples 0 --at l_tail=...`` (and
likewise l_drn), nominal, schematic. L_tail of 25 nH gave the best least
CMRR (36.1 dB) but 1.37 degrees at ff_cold, 33 nH gave 0.61 degrees at
ff_hot but 34.5 dB at ss_hot, and 29 nH was kept between them, at 35.3 dB
and 0.92 degrees. L_in moved from 9.5 to 10 nH and C_sh from 11.5 to 10 um
square to keep the match centred, which gives a worst S11 of -14.2 dB
(ff_cold).

5.2 Attempts at the stretch rejection of 40 dB at tt
----------------------------------------------------

The stretch row cmrr_typical asks 40 dB at tt. Each attempt below was run
with the ac bench at the five corners, nominal, with L_tail swept.

.. list-table:: Attempts at more rejection, schematic
   :header-rows: 1

   * - Attempt
     - tt (dB)
     - Least over corners (dB)
     - Result
   * - Pair of 128 um, tail at 0.59 V, L_tail 25 nH
     - 37.1
     - 33.7 (ss_hot)
     - starting point
   * - Pair of 192 um, tail at 0.75 V, L_tail 29 nH
     - 38.2
     - 35.3 (ss_hot)
     - kept
   * - Pair of 256 um, L_tail 27 to 35 nH
     - 37.7
     - 35.6 (ss_hot)
     - no better: its source junctions add to the tail
   * - Mt of 300 x 1.5 um and 300 x 2 um
     - 38.1 and 37.5
     - 33.6 and 30.2 (ss_hot)
     - worse: Mt nears triode at ss_hot
   * - Tail raised a further 40 mV (replica diode of 2 um)
     - 38.5
     - 35.8 (ss_hot)
     - 0.3 dB, not kept

More tail current raises gm and Mt's gds together, so it moves the bound
little. On the schematic the row stayed at 38.2 dB. The retuning on the
extracted core (section 6.4) meets it at 40.1 dB, with 0.1 dB to spare.

6 The drawn core
================

The core (both stages, C_blk, C_drn, the coupling capacitors and the sinks)
is drawn by layout/wesplit_core.py in klayout.db and is 109.4 by 75.2 um,
8229 um2 (wesplit_core.area_um2 from ``signoff run
signoff/wesplit_core.toml``). It has zero DRC errors in the kit's KLayout
deck and in Magic's full rules, and matches its schematic in LVS. Every row
of signoff/wesplit.toml is simulated with its extracted netlist, which holds
756 fF of wiring capacitance (wesplit_core.wiring_fF).

6.1 Matching in the drawing
---------------------------

M1 and M2 sit in one row of 4 um fingers in an ABBA common-centroid pattern,
contacted at both ends, with two dummy fingers at each end. The loads are
interleaved as dummy, A B B A A B B A, dummy, with the dummies' both ends on
vss. The followers, the sinks and the coupling capacitors are mirror images
about the pair's axis, and Mt and C_blk sit on it. An XOR of the layout with
its own mirror leaves about 23 um2 of metal2 and 1.3 um2 of via2, at the ends
of the d_p and d_n lanes, which sit at different heights.

6.2 Design failures in the drawing
----------------------------------

Dummy fingers with diffusion, shorted to the tail, gave 28.8 dB at tt on the
extracted core. Magic put the whole tail junction area on a device whose
source and drain are the same net, which doubled the tail's junction
capacitance. The dummies are now poly only. The two outer pair fingers, both
of M1, therefore see the diffusion edge, which the extracted netlist does not
model (it carries no length-of-diffusion parameters).

The tail's wiring to vss first read 60 fF in the extraction. Narrower drain
lanes for Mt, kept away from the vss lanes, metal1 over Mt's drain only
along its lane with li carrying the rest of each column, fewer and narrower
straps, and no wide metal4 above C_blk brought it to about 33 fF. The same
pass let the tail straps cross both drain lanes equally, so that d_p and d_n
carry the same capacitance.

The junction area on the tail matters as much as wiring. With the 192 um
pair simulated at the junction areas of a 128 um device, the least CMRR over
the corners read 1.3 dB higher, so the source diffusions of the pair are
shared between fingers and kept at the contacted minimum.

6.3 Gate resistance of the pair
-------------------------------

The kit's MOS models have no gate resistance and the extraction is
capacitance only, so the resistance of each drawn gate is computed and
carried in the top level as r_gate, in series with g_p and g_n. Each device
has 48 poly fingers of 4 by 0.15 um, contacted at both ends, and 192 poly
contacts shared by pairs of fingers.

.. list-table:: Gate resistance of M1 and M2
   :header-rows: 1

   * - Part
     - Expression
     - Typical
   * - Poly, contacted at both ends
     - rp1 * 4 / (12 * 0.15 * 48)
     - 2.23 ohm (rp1 48.2 ohm/sq)
   * - Contacts
     - rcp1 / 192
     - 0.76 ohm (rcp1 145.28 ohm)
   * - Total
     -
     - 2.99 ohm

rp1 and rcp1 are the kit's poly sheet and contact resistance as its rescap
files give them at each corner, so r_gate is written in spice/wesplit.spice
as that expression and moves with the corner: 3.59 ohm with res high and
2.36 ohm with res low. The metal1 gate buses are not included. The layout
script prints the same computation from its drawn geometry. With r_gate in
the netlist the noise figure is 7.38 dB at ss_hot (noise bench, extracted
core).

6.4 Retuning on the extracted core
----------------------------------

The extracted core moved both nulls. With the schematic's L_tail of 29 nH
and L_drn of 30 nH the least CMRR over the corners fell to 34.6 dB
(ss_cold) and the phase imbalance rose to 1.58 degrees (ss_cold). Both coils
were swept together at the five corners on the extracted core, nominal, with
``signoff sim signoff/wesplit.toml ac --corner C --samples 0 --at
l_tail=... --at l_drn=...``. The table below gives the main points.

.. list-table:: Coil sweep on the extracted core, nominal
   :header-rows: 1

   * - L_tail, L_drn (nH)
     - CMRR at tt (dB)
     - Least CMRR (dB)
     - Largest phase imbalance (deg)
   * - 29, 30
     - 38.7
     - 34.6 (ss_cold)
     - 1.58 (ss_cold)
   * - 22, 30
     - 39.3
     - 37.1 (ss_cold)
     - 1.57 (ff_hot)
   * - 22, 31
     - 39.1
     - 36.9 (ss_cold)
     - 1.44 (ff_hot)
   * - 24, 28
     - 40.2
     - 37.0 (ss_cold)
     - 1.80 (ff_hot)
   * - 24, 29
     - 40.0
     - 36.6 (ss_cold)
     - 1.51 (ff_hot)
   * - 24.5, 28.5
     - 40.1
     - 36.6 (ss_cold)
     - 1.59 (ff_hot)

L_tail of 24.5 nH and L_drn of 28.5 nH were kept. They hold the least CMRR
within 0.5 dB of the best point, keep the phase imbalance under 1.6 degrees,
and meet the stretch rejection of 40 dB at tt. The wiring on g_p moved the
match toward the cold corners, and C_sh went from 10 to 9 um square, which
gives a worst S11 of -14.3 dB (ff_cold). Over 20 samples at each corner the
worst CMRR was then 34.8 dB (ss_cold) and the worst phase imbalance 1.73
degrees (ff_hot). Section 8 gives the figures that stand now.

7 Crossings
===========

``make crossings`` runs the ac, sp, noise and current benches (extracted
core) and the op bench (schematic) at the crossings of the specification's
ranges, nominal, and writes doc/records/crossings.csv and the table below,
which name the command, the views and the date. Margins are in mV above
saturation, and gds is Mt's.

.. include:: records/crossings.rst

Every crossing meets every limit. The closest approach of each figure is
given in the table below.

.. list-table:: Closest approach over the crossings (make crossings)
   :header-rows: 1

   * - Figure
     - Crossing
     - Value
     - Limit
   * - Noise figure
     - ss_hot, all coils at a Q of 8
     - 7.62 dB
     - at most 8 dB
   * - CMRR
     - ss_hot, all coils at a Q of 8
     - 35.9 dB
     - at least 30 dB
   * - Phase imbalance
     - ff at 1.62 V and 85 C
     - 1.66 deg
     - at most 2.5 deg
   * - S11
     - ss_hot, L_in 5% low
     - -13.9 dB
     - at most -8 dB
   * - Gain
     - ff at 1.62 V and 85 C
     - 12.1 dB
     - at least 6 dB

Mt's gds is highest at ss_hot (0.50 mS), under the 0.9 mS that the budget
allows, and every sink of the balun keeps 188 mV or more above saturation at
every crossing. The mixer copy's sink is closest, at 114 mV (ss_hot at either
supply). A Q of 8 on every coil costs about 1.3 dB of CMRR at tt and 1.5 dB
at ss_hot, and each coil 5% off moves CMRR by at most 0.7 dB.

8 The two-port model
====================

wesplit/model.py splits the balun into the blocks of the top level and
simulates each apart, with every port held by a source at the voltage that
the whole circuit gives it at that corner, so each block keeps its bias. The
blocks are the input network with L_in (wesplit_match), the extracted core
with its gate resistors, L_tail, L_drn and the supply filters (wesplit_amp),
the bias, and the mixer copy. Driving one port at a time gives each block's
admittance matrix, and the drains d_p and d_n are probed in wesplit_amp. vdd
is a port of the core and of the bias, so the same matrices carry the supply
transfer. The short-circuit noise currents at the ports are taken from .noise
through a noiseless CCVS on each source, and their correlations from the
noise of each pair's difference and of one turned 90 degrees by a VCCS into
an ideal coil. scikit-rf joins the blocks into a four-port (rf_in, out_p,
out_n, vdd), vdd is shorted to leave the three-port, and se2gmm gives its
differential and common modes. The odd-mode two-port is rf_in against the
differential mode, and the even-mode two-port is rf_in against the common
mode.

Every figure is printed beside the whole circuit's, which the same run
simulates in the same folder. The table below gives the model at each corner
from ``signoff sim signoff/wesplit.toml model --corner C``, extracted core,
nominal. The model and the transistors agree within 4e-5 dB in CMRR and
within 0.001 dB in every other figure, because both are the same linear
circuit at the same operating point.

.. list-table:: Model figures at each corner (extracted core, nominal)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - CMRR (dB)
     - 40.12
     - 36.59
     - 37.41
     - 40.42
     - 38.66
   * - Stage 1 alone (dB)
     - 34.44
     - 32.98
     - 31.01
     - 36.05
     - 34.15
   * - K, odd mode, least
     - 61.6
     - 59.3
     - 70.1
     - 55.4
     - 65.9
   * - \|delta\|, odd mode, largest
     - 0.917
     - 0.914
     - 0.919
     - 0.916
     - 0.921
   * - K, even mode, least
     - 128
     - 128
     - 126
     - 137
     - 130
   * - \|delta\|, even mode, largest
     - 0.919
     - 0.916
     - 0.923
     - 0.917
     - 0.925
   * - Noise figure (dB)
     - 5.94
     - 4.74
     - 7.38
     - 4.49
     - 7.07

The largest \|delta\| is at 0.1 GHz, where the input's DC block and the
output coupling capacitors leave both ports nearly reflecting. At tt the
odd-mode K is least near 6 GHz. Stage 1 alone gives 31.0 dB at ss_hot, 1 dB under the 32 dB that the
CMRR budget of the architecture sets for it, and stage 2 adds 6.4 dB there,
more than the 0 to 5 dB budgeted. The whole circuit's row is met at every
corner over mismatch (34.6 dB worst, ss_cold sample 4), so nothing was
changed.

Splitting the top level into wesplit_match, wesplit_amp and the bias, so that
the model can simulate each block as the benches see it, left every nominal
figure as it was (CMRR 36.587 dB at ss_cold before and after, bench ac) but
moved the mismatch samples. The seed of each sample is fixed, and ngspice takes
the draws device by device as it expands the netlist, so the new hierarchy
gives each device another draw. Bench ac at ss_cold gave a worst CMRR of
34.78 dB (sample 4) before the split and 34.57 dB (sample 4) after it. In
``signoff run signoff/wesplit.toml`` after the split, the worst of the 20
samples at every corner is 34.57 dB CMRR (ss_cold sample 4) and 1.74 degrees
of phase imbalance (ff_hot sample 14), and the ripple rows at tt are -41.12 dB
(100 MHz) and -38.31 dB (2.44 GHz). These are the figures of the README and
the datasheet.

A slip of L_tail to 2.45 nH, planted as a fault, leaves the tail inductive at
2.44 GHz and takes the model's CMRR to 8.8 dB at tt. Swapping L_tail for
L_drn's 28.5 nH was tried as the fault first and is not caught: CMRR stays
at 35.2 dB or more at every corner, which agrees with the crossings.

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
the value it reads rather than writing a bare one.

meas prints its raw result whatever the deck echoes, so the current bench
writes its vectors with wrdata and the post prints each figure once, in its
unit.

.noise over more than one frequency leaves its integrated plot current, so
the model reaches each spectrum with ``setplot previous`` before writing it.

``ac dec`` spreads its points so that the last one falls on the stop
frequency, while ``noise`` and ``sp`` step exactly 40 a decade from the
start and stop short of it. The first wideband record failed its own check
that the three analyses share one grid. Its stop is now 6.2946271 GHz, the
first point of that grid above 6 GHz, and each log sweep is followed by the
benches' 81-point band sweep.

``signoff sim --at NAME=...`` refuses a parameter that a deck uses only
inside a larger expression, saying that the deck never uses it. The two-tone
deck copies pin_dbm into tone_dbm, which changes nothing in the circuit.
