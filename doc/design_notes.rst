======================
wesplit design notes
======================

1 Tuning of the common nodes
============================

Both elements are set from Y_elem = 1/Zcp - Y_node, where Zcp = -Z21odd/2 of
the pair's odd-mode half circuit and Y_node is what the common node already
holds. The tuning bench (``make tuning``, that is ``signoff sim
signoff/wesplit.toml tuning --corner tt --schematic``) copies M1, Mt and Mf1
at the whole circuit's operating point and prints the values below.
Susceptances are positive for a capacitive node, and the presented Zcp is
1/(Y_node + Y_elem). The record is of the schematic, whose nodes hold
junctions and the core's capacitors but no wiring, with the coils as tuned
on the extracted core (section 6.5).

.. list-table:: Common-node record at tt, 2.44 GHz (schematic, make tuning)
   :header-rows: 1

   * - Quantity
     - Tail (stage 1)
     - dnode (stage 2)
   * - Needed Zcp, -Z21odd/2
     - -96 - j522 ohm
     - 33 + j974 ohm
   * - Susceptance that the node needs, Im(1/Zcp)
     - +1.85 mS
     - -1.03 mS
   * - Node's own admittance
     - 0.73 mS + j4.83 mS
     - +j0.37 mS
   * - Element needed, Im(1/Zcp - Y_node)
     - -2.98 mS
     - -1.40 mS
   * - Element as built
     - 0.84 mS - j4.28 mS
     - 0.45 mS + j2.10 mS
   * - Presented Zcp, 1/(Y_node + Y_elem)
     - 567 - j201 ohm
     - 72 - j392 ohm
   * - Parts
     - C_blk 3.6 pF, two spirals of 6.05 nH in series, C_tune 29.6 fF
     - C_drn 0.35 pF to vdd_drn, L_drn 9.9 nH

The tail holds about 320 fF of junction capacitance (more than the 290 fF
of the landed design, because the tail now sits lower), against the 2Cgd of
about 120 fF that it must keep, so the first element is inductive. The
bench counts C_tune with the element, beside C_blk and L_tail. With
C_blk the tail tank resonates below the band and leaves a net capacitance at
2.44 GHz, as the element rule asks. L_tail and C_tune were then set on the
extracted core over the five corners, because one value must serve them all
(section 6.5). The element's conductance of 0.84 mS is the two spirals' loss seen
through C_blk, and it is the largest single term after Mt's gds in the bound
of section 5.

The follower node is different. The coil's own loss of 0.45 mS is of the
same order as the element that the node needs, so the null is shallow and is
not where the lossless rule puts it. The second element is therefore tuned
for the least common mode at the loaded outputs over the corners, not to
the pair's Zcp. That tuning leaves dnode capacitive at 2.44 GHz, its tank
resonating below the band, and its presented Zcp far from the needed one at
every corner (table below). Tuned inductive, as the rule asks, the least
CMRR over the corners was at most 31 dB (C_drn of 140 to 200 fF) against
33.9 dB capacitive, both before the gate bias was changed (section 2.12).
C_drn returns to vdd_drn, the filtered end of L_drn, so that the tank and
its supply filter form one path (section 2.11). With the loads made unequal
(section 6.7) C_drn grew to 0.35 pF, which moves the follower pair's
rotation of the quadrature residual and takes 2 to 4 dB off the in-phase
residual at the passive crossings.

The table below gives the needed and presented Zcp of both nodes at every
corner (``signoff sim signoff/wesplit.toml tuning --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic``), with the bound
2gm/G_tail of stage 1 alone.

.. list-table:: Needed and presented Zcp at 2.44 GHz over the corners (schematic, tuning bench)
   :header-rows: 1

   * - Corner
     - Tail, needed (ohm)
     - Tail, presented (ohm)
     - dnode, needed (ohm)
     - dnode, presented (ohm)
     - 2gm/G_tail (dB)
   * - tt
     - -96 - j522
     - 567 - j201
     - 33 + j974
     - 72 - j392
     - 31.8
   * - ss_cold
     - -111 - j550
     - 379 - j299
     - 37 + j937
     - 42 - j300
     - 31.9
   * - ss_hot
     - -130 - j559
     - 375 - j241
     - 48 + j967
     - 124 - j509
     - 29.2
   * - ff_cold
     - -66 - j501
     - 717 + j17
     - 19 + j959
     - 45 - j313
     - 35.2
   * - ff_hot
     - -80 - j494
     - 647 + j75
     - 23 + j963
     - 145 - j547
     - 31.8

The bound of stage 1 alone no longer sets the rejection. The unequal loads
cancel the in-phase part of the residual that it describes, and stage 1's
own figure from the model bench (stage1_cmrr_db, extracted core, nominal)
is 63.1 dB at tt, 38.2 dB at ss_cold, 38.4 dB at ss_hot, 41.8 dB at ff_cold
and 38.2 dB at ff_hot, against 32.2 and 29.4 dB at tt and ss_hot before
(model bench of ``signoff run signoff/wesplit.toml``).

1.1 Coils that can be drawn
---------------------------

No coil is larger than 9.9 nH, the largest spiral of the kit
(sky130_fd_pr__ind_05_220, 9.92 nH). wesplit_coil carries the parasitics of
a spiral of its value, read from the kit's two spiral models: the winding
capacitance of ind_05_220 (205 fF through 9.064 ohm) scaled by l/9.92 nH,
and at each end the substrate branch of the kit cell nearest in value
(357 fF and 3.67 kohm of ind_05_125 below 7.855 nH, 223.7 fF and 5.358 kohm
of ind_05_220 above). Its series resistance gives a terminal Q of 10 at
2.44 GHz, with the far end and the substrate grounded, and is never below the
kit spiral's own 4.118 ohm scaled by value. The rule is written beside the
elements in spice/wesplit_coil.spice, and tests/test_coil.py checks each
coil of the top level against it in ngspice. The three coils are given in
the table below, computed from that rule at 2.44 GHz.

.. list-table:: Coils of the balun at 2.44 GHz (wesplit_coil rule)
   :header-rows: 1

   * - Coil
     - Value
     - Winding
     - Substrate branch
     - Series resistance
     - Terminal Q
     - Effective inductance
   * - L_in
     - 6.8 nH
     - 141 fF
     - 357 fF, 3.67 kohm
     - 4.65 ohm
     - 10.0
     - 8.7 nH
   * - L_tail
     - 9.6 nH
     - 198 fF
     - 224 fF, 5.36 kohm
     - 3.99 ohm (kit floor)
     - 8.2
     - 17.2 nH
   * - L_drn
     - 9.9 nH
     - 205 fF
     - 224 fF, 5.36 kohm
     - 4.11 ohm (kit floor)
     - 7.6
     - 18.6 nH

A coil's shunt loss at 2.44 GHz is about its susceptance over its Q, 0.46 mS
for both L_tail and L_drn. A smaller coil has a higher Q but a larger
susceptance, and the capacitor that must then cancel the excess leaves the
loss where it was, so the largest coils serve the common nodes best. The
coils' own capacitance is counted in every figure of these notes, and the
substrate branch of L_in sits in parallel with R_term at g_p.

The rule was checked against the kit's own cell. In a copy of the project
kept outside it, sky130_fd_pr__ind_05_220 itself (9.92 nH) took the place of
both L_tail and L_drn, and the ac bench (``signoff sim signoff/wesplit.toml
ac --corner C --samples 0``, extracted core) gave a nominal CMRR of 33.93,
32.20, 31.26, 36.34 and 35.18 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot,
within 0.1 dB of wesplit_coil at 9.9 nH for both coils (33.99, 32.28, 31.34,
36.34 and 35.16 dB), and a phase imbalance within 0.05 degrees of it.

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

2.10 Coils larger than any spiral of the kit (RV3-9)
---------------------------------------------------

The landed L_tail of 24.5 nH and L_drn of 28.5 nH were 2.5 and 2.9 times
the kit's largest spiral, and the coil model carried no capacitance, so both
tanks were tuned with coils that cannot be drawn. With a spiral's 205 fF
across them they would resonate at 2.25 and 2.08 GHz and look capacitive in
the band. The cause was a coil model defined by its bare inductance. Every
coil is now at most 9.9 nH and carries the kit spiral's parasitics (section
1.1). With the new coils and nothing else retuned, CMRR at tt was 28.4 dB
and the rule gives no series resistance for a 28.5 nH coil at all (the
coil is already capacitive), which fails the run.

2.11 The dnode tank carried supply ripple into the band
-------------------------------------------------------

With the new coils alone, ripple_2g44 read -21 to -28 dB nominal over the
corners, and the ripple rose to the end of the 2.44 GHz sweep. The dnode
tank resonated at 2.46 to 2.53 GHz, driven through C_drn, which returned to
the bare vdd, so that dnode followed vdd by up to +9.6 dB at 2.44 GHz. C_drn
was made 0.22 pF and returned to vdd_drn, the filtered end of L_drn, and the
dnode filter's resistor went from 21.5 to 86 ohm. Ripple then came mainly
through vdd_load and the pair's Cgd to g_p (-30.4 dB at ss_hot, nominal),
so the load filter went from 21.5 ohm and 58 pF to 28.7 ohm and 87 pF. A
hump near 2.2 GHz remained, 1.5 to 2.9 dB above the 2.44 GHz figure, until
the load filter was stiffened (section 2.17). A 172 ohm resistor in the dnode filter and, separately, 40 pF
on its capacitor moved the hump by 0.5 dB or less, because it is excited from
the drains through the followers' Cgd rather than from the supply end.

2.12 Gate bias out of saturation, and its price in rejection (RV3-10)
---------------------------------------------------------------------

The gate replica's pfet XMPR sat 134 mV into triode at ss_cold, 141 mV at
ss_hot and 34 mV at tt, carrying 10 uA of its 43 uA at ss_cold, so vg
followed vdd there. The cause is headroom: a copy of M1 on a diode at the
tail voltage needs vg near 1.65 V, and at 1.62 V the pfet can give at most
1.43 to 1.46 V with 100 mV above its saturation voltage. A diode stack whose
drift was set by ss_cold left the tail at about 0.45 V at ss_hot, and an
nfet in triode in its place left a bias device out of saturation. vg is now
set by one nfet diode in strong inversion on a res_high_po resistor, whose
drifts cancel, so vg stays at 1.41 to 1.43 V at every corner. XMPR is fed
from its own wide pfet diode and carries 84 uA, so that vg settles within
1 us of en rising (1.8 mV off at tt and 3.6 mV at ss_cold at 1.02 us), and
2 kohm between its drain and vg keep the supply ripple that its drain
capacitance couples off the gates. XMPR now keeps 126 mV above saturation at
ss_cold and 110 mV at ss_hot (op bench, section 3).

The price is the tail voltage. It fell from 0.75 to 0.56 V at tt and from
0.65 to 0.54 V at ss_hot, Mt's gds rose from 0.36 to 0.59 mS at tt and from
0.50 to 0.85 mS at ss_hot, and the nominal CMRR fell by 1.9 dB at tt and
ss_cold and 2.4 dB at ss_hot (``signoff sim signoff/wesplit.toml ac
--corner C --samples 0`` before and after the bias change, on the extracted
core before its redraw, with temporary trims at tail_x and dnode).
A wider Mt, which has more margin at the same voltage, was tried at 450 and
600 um with L_tail swept from 8.1 to 9.9 nH (schematic, nominal): its drain
capacitance asks more susceptance of the lossy coil, and at the best L_tail
CMRR at ss_hot fell by 0.6 dB (450 um) and 2.4 dB (600 um). The loss was taken back in part by moving L_tail
from 9.9 to 9.6 nH (section 6.5).

2.13 Stage 1 alone no longer meets the CMRR row at ss_hot
---------------------------------------------------------

The architecture's budget has stage 1 meet the CMRR row by itself, with
stage 2 adding margin. With the coils that can be drawn and the gate bias
below vdd, the model's stage1_cmrr_db is 29.4 dB at ss_hot and 31.5 to
34.0 dB at the other corners, and the whole circuit's 32.0 dB there
(``signoff run signoff/wesplit.toml``, model bench, nominal). Stage 2 adds
1.6 to 2.8 dB. The cause is the tail conductance of section 5: the coil's
loss through C_blk is 0.52 mS against 0.24 to 0.29 mS with the old coils,
and Mt's gds is 0.85 mS at ss_hot. The row itself is met over 20 samples at
every corner (31.2 dB worst).

2.14 The coils' Q as the top level stated it (RV4-5)
----------------------------------------------------

The top level's header said that every coil had a terminal Q of q_coil. Only
L_in has it. The coil rule never sets a series resistance below the kit
spiral's own, scaled by value, and at a q_coil of 10 that floor holds L_tail
to a Q of 8.2 and L_drn to 7.6 (section 1.1). The crossing that sets q_coil to
7.5 was therefore read as moving L_in alone. It moves all three, because 7.5
lies below the floor's Q of each. By the rule of section 1.1, L_in's series
resistance rises from 4.65 to 7.32 ohm, L_tail's from 3.99 to 4.96 ohm and
L_drn's from 4.11 to 4.23 ohm, and every coil then simulates at a Q of 7.5
(test_kit_q_crossing_reaches_every_coil, ``.venv/bin/python -m pytest
tests/test_coil.py``). The header now gives each coil's Q and the crossing's
reach.

2.15 Settling from enable (RV4-5)
---------------------------------

Every transient that starts from enable assumes that the balun has settled
1 us after en rises, and no bench measured it. The function bench now runs
its first microsecond again without the tone, at a 1 ns step, to 2 us with en
falling at 1.52 us. It prints the time after en's rise at which the tail
voltage and the differential output enter and stay within 1% of their levels
over the 100 ns before en falls. The outputs are AC-coupled, so the
differential output returns to zero, and its band is 1% of its largest
departure after en rises instead. The tone run is unchanged, and at ss_cold
it gives the same tran_cmrr_db as before to every printed digit (33.05027 dB).
The figures are given in the table below (``signoff sim
signoff/wesplit.toml function --corner C``, extracted core).

.. list-table:: Settling from en rising to within 1% (function bench)
   :header-rows: 1

   * - Corner
     - Tail (settle_tail_ns)
     - Differential output (settle_diff_ns)
   * - tt
     - 832.3 ns
     - 684.8 ns
   * - ss_cold
     - 936.8 ns
     - 768.1 ns
   * - ss_hot
     - 721.7 ns
     - 615.3 ns
   * - ff_cold
     - 928.1 ns
     - 742.9 ns
   * - ff_hot
     - 717.0 ns
     - 603.3 ns

The quiet run repeated once at a 0.2 ns step, from a copy of the deck, moved
the settling at ss_cold by less than 0.1 ns and the peak on disable by 0.07
mV. The tail sets settle_ns at every corner. The worst is 936.8 ns at
ss_cold, 63 ns inside the microsecond, with ff_cold 72 ns inside. That
is too little margin to hold the assumption with a row at 1 us, so the
figure is printed and gates nothing. A count of the control logic must be
sized from these figures, not from the microsecond, until the bias settles
faster.

2.16 Outputs above the supply on disable (RV4-5)
------------------------------------------------

When en falls, the pair and the follower sinks turn off together, the drains
rise to vdd_load, and the follower sources, no longer held down by their
sinks, rise toward their drains. The coupling capacitors carry that step
onto out_p and out_n, which then decay to the mixer's gate bias through its
5 kohm resistors. The quiet run of the function bench prints the outputs'
highest point after en falls against vdd, their lowest below vss (negative
while above it), their resting level against vdd before en falls, and the
largest gate-source and gate-drain voltage of the mixer copy's pair. The
figures are given in the table below (function bench of ``signoff run
signoff/wesplit.toml``, extracted core).

.. list-table:: Outputs on disable (function bench)
   :header-rows: 1

   * - Corner
     - At rest over vdd
     - Peak over vdd
     - Lowest under vss
     - Mixer gate-source
     - Mixer gate-drain
   * - tt
     - -236 mV
     - 51 mV
     - -1563 mV
     - 1.057 V
     - 0.051 V
   * - ss_cold
     - 59 mV
     - 339 mV
     - -1679 mV
     - 1.125 V
     - 0.159 V
   * - ss_hot
     - -90 mV
     - 147 mV
     - -1530 mV
     - 1.081 V
     - -0.033 V
   * - ff_cold
     - -389 mV
     - -59 mV
     - -1591 mV
     - 1.027 V
     - 0.121 V
   * - ff_hot
     - -537 mV
     - -255 mV
     - -1443 mV
     - 0.986 V
     - -0.075 V

The outputs are not held within the balun's supply, and no change to the
bias's disable sequence could hold them at ss_cold. Their DC level is the
mixer's gate bias, set by the mixer's own replica from the mixer's supply,
and at ss_cold it rests 59 mV above the balun's 1.62 V while the balun is
enabled. The kick is harmless to the mixer's gates for the reasons below.

- No junction joins out_p or out_n. Each is a plate of a MIM coupling
  capacitor, one end of a res_high_po bias resistor and the gates of the
  mixer's pair, so the excursion forward-biases nothing and drives no
  current into either supply.
- Both outputs are kicked together, so the mixer's pair takes the kick as
  common mode and its shared sink lets its tail follow. The gate-source
  voltage peaks at 1.125 V and the gate-drain voltage at 0.159 V (ss_cold),
  both well inside the 1.8 V that the pair's oxide is rated for. The gates'
  1.96 V against the substrate falls mostly across the depletion layer under
  the inverted channel, not across the oxide.
- On disable the outputs stay at least 1.44 V above vss at every corner.

2.17 Bias devices near triode with ss devices at 85 C and passives high (CM-2)
------------------------------------------------------------------------------

The passive crossings were run at two ends only, and at ss devices at 85 C
with resistors and capacitors high (ss_hot_rc_high) the follower sink Ms1
was 37 mV from triode and the gate bias's replica pfet Mpr 30 mV (op bench,
schematic). Both come from the resistors' high corner. The load filter's
29 ohm dropped 170 mV more or less with the resistors, and the loads' own
drop rose with them, so the drains, and the followers' sources under them,
sat as low as at ss_cold while the sinks needed their hot saturation
voltage. The load filter became five strips of 17 ohm with 145 pF, which
keeps its corner near 65 MHz with a drop of 100 mV at tt, and Ms1 now
keeps 110 mV at ss_hot_rc_high (the least over the crossings, with L_drn 5%
high). The filter's larger capacitor also holds vdd_load stiffer near
2.2 GHz, where the drains' ripple drove the dnode resonance (RV4-4): the
worst ripple over 0.1 to 3 GHz now lies at 2.48 to 2.67 GHz or at 0.1 GHz,
within 0.6 dB of the 2.44 GHz figure at every corner (section 5.3).

Mpr is not recovered. vg is one nfet diode on a res_high_po resistor, and
the resistor's high corner lifts vg from 1.42 to 1.50 V at ss and 85 C,
which leaves Mpr 120 mV under a 1.62 V supply. At 1.62 V the window for vg
is narrow at ss_hot itself: Mt needs vg of about 1.36 V or more for its
100 mV (166 mV at vg of 1.42 V), and Mpr needs about 1.43 V or less. The
resistor's 80 mV at its high corner is wider than the 70 mV of window, and a
lower vg at every corner would take Mt below 100 mV at ss_hot and raise its gds,
which sets the tail's conductance (section 5). A diode of more drop and a
smaller resistor would cut the resistor's share but lose the temperature
balance that holds vg within 1.41 to 1.44 V (section 2.12). At
ss_hot_rc_high Mpr still carries 79.6 uA against 82.5 uA at ss_hot (op
bench, schematic), and every row's figure is met there (CMRR 37.24 dB nominal, make crossings); the
shortfall is listed in signoff/pending. A gate bias referred to a bandgap
with a resistor of the same type in its reference would remove it; that
is the fix that remains.

3 Saturation margins
====================

The op bench (``signoff sim signoff/wesplit.toml op --corner C --schematic``,
nominal) gives each device's drain-source voltage less its saturation
voltage, read from the operating point, for the signal path and for every
bias device. pfet margins are given as magnitudes. The enable switches are
off or in triode by design and are left out. The table below gives the
margins in mV, with Mt's gds, the tail and vg.

.. list-table:: Margins above saturation (mV), schematic, nominal
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - M1, M2
     - 737
     - 613
     - 616
     - 867
     - 896
   * - Mt
     - 253
     - 247
     - 167
     - 355
     - 261
   * - Mf1, Mf2
     - 693
     - 800
     - 682
     - 690
     - 578
   * - Ms1, Ms2
     - 409
     - 196
     - 213
     - 634
     - 654
   * - Mixer copy sink
     - 236
     - 342
     - 114
     - 365
     - 135
   * - XMREF
     - 600
     - 672
     - 572
     - 640
     - 540
   * - XMFEED
     - 468
     - 219
     - 326
     - 605
     - 714
   * - XMFEEDR
     - 639
     - 361
     - 519
     - 747
     - 908
   * - XMPD
     - 992
     - 1115
     - 907
     - 1092
     - 882
   * - XMPT
     - 628
     - 473
     - 401
     - 863
     - 795
   * - XMPF
     - 752
     - 576
     - 543
     - 966
     - 935
   * - XMPRD
     - 926
     - 1066
     - 828
     - 1043
     - 804
   * - XMPR
     - 292
     - 126
     - 110
     - 486
     - 480
   * - XMDT
     - 674
     - 740
     - 647
     - 709
     - 616
   * - XMDF
     - 632
     - 702
     - 603
     - 672
     - 573
   * - XMR
     - 756
     - 816
     - 730
     - 790
     - 702
   * - Mt gds (mS)
     - 0.58
     - 0.61
     - 0.84
     - 0.46
     - 0.56
   * - Tail (V)
     - 0.569
     - 0.498
     - 0.537
     - 0.605
     - 0.629
   * - vg (V)
     - 1.432
     - 1.430
     - 1.423
     - 1.430
     - 1.413

Every device is in saturation at every corner. The least margins are the
gate bias source XMPR at ss_hot (110 mV) and ss_cold (126 mV), and the
mixer copy's sink at ss_hot (114 mV). The follower sinks keep 196 mV at
ss_cold with the load filter of section 2.17, which drops 70 mV less than
that of section 2.11. The margins at the crossings, the four passive ones
among them, are in section 7.

4 Mismatch sensitivity
======================

The sensitivity bench (``signoff sim signoff/wesplit.toml sensitivity
--corner C --schematic``) moves one matched device at a time by one sigma of
the kit's own mismatch (threshold for MOS, head and body for res_high_po,
area for MIM), reads the change of the residual (v+ + v-)/(v+ - v-) at
2.44 GHz, and gives each pair its share of the summed variance. The sigmas
are taken from the kit's mismatch coefficients in the deck itself. The
mixer copy's devices are counted because the mismatch samples vary them too.

.. list-table:: Share of the common-mode variance (%), schematic, ``signoff sim signoff/wesplit.toml sensitivity --corner C --schematic``
   :header-rows: 1

   * - Pair
     - tt
     - ss_hot
   * - Loads RL1, RL2
     - 92.8
     - 56.0
   * - Pair M1, M2
     - 1.8
     - 20.6
   * - Followers Mf1, Mf2
     - 1.4
     - 18.6
   * - Mixer copy bias resistors
     - 2.8
     - 3.6
   * - Mixer copy pair
     - 0.9
     - 0.6
   * - Follower sinks Ms1, Ms2
     - 0.2
     - 0.6
   * - Coupling capacitors Cc1, Cc2
     - under 0.01
     - under 0.01
   * - Gate bias resistors R_term, R_gn
     - under 0.01
     - under 0.01

The summed sigma is -24.3 dB of the nominal residual at tt and -24.1 dB at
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

The table below gives the parts of the bound from the tuning bench
(``signoff sim signoff/wesplit.toml tuning --corner C --schematic``) beside
the residual of the extracted core from the ac bench (``signoff sim
signoff/wesplit.toml ac --corner C --samples 0``), both nominal, with the
coils that can be drawn. The tail node's conductance holds Mt's gds at
2.44 GHz and the pair's sources, the element is the loss of L_tail through
C_blk, and the bound is 2gm/(G_node + G_elem - Re(1/Zcp)).

.. list-table:: Tail conductance at 2.44 GHz (schematic) and residual (extracted core), nominal
   :header-rows: 1

   * - Corner
     - gm (mS)
     - Tail node (mS)
     - Mt gds (mS)
     - Element (mS)
     - Re(1/Zcp) (mS)
     - Bound (dB)
     - CMRR (dB)
     - In phase (dB)
     - Quadrature (dB)
   * - tt
     - 36.6
     - 0.74
     - 0.59
     - 0.52
     - -0.35
     - 33.2
     - 34.31
     - -34.3
     - -57.7
   * - ss_cold
     - 38.8
     - 0.81
     - 0.62
     - 0.51
     - -0.36
     - 33.3
     - 33.09
     - -33.7
     - -41.6
   * - ss_hot
     - 32.6
     - 1.04
     - 0.85
     - 0.53
     - -0.40
     - 30.4
     - 31.98
     - -32.2
     - -45.6
   * - ff_cold
     - 46.2
     - 0.58
     - 0.47
     - 0.51
     - -0.27
     - 36.6
     - 35.83
     - -36.8
     - -42.9
   * - ff_hot
     - 35.5
     - 0.68
     - 0.57
     - 0.53
     - -0.33
     - 33.3
     - 34.37
     - -36.6
     - -38.3

The in-phase part sets the rejection at every corner but ff_hot, where the
quadrature part is close to it. The bound is least at ss_hot, where Mt's
gds at the tail of 0.54 V is the largest term, and the coil's loss of
0.52 mS is the next. With the old coils of 24.5 and 28.5 nH the element was
0.24 to 0.29 mS and Mt's gds 0.36 to 0.50 mS, which put the bound 3.0 to
3.6 dB higher. The schematic alone (``--schematic``, no wiring) gives 31.5 to
33.5 dB nominal, with 2.9 degrees of phase imbalance at ff_hot, because the
coils are tuned for the drawn core.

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

5.3 Supply ripple over 0.1 to 3 GHz
-----------------------------------

The ripple bench sweeps 0.1 to 3 GHz in 10 MHz steps and prints the worst
point (ripple_peak_db) and its frequency beside the two sampled figures. The
table below gives them at each corner (``signoff sim signoff/wesplit.toml
ripple --corner C --samples 0``).

.. list-table:: Supply ripple to the differential output (dB), extracted core, nominal
   :header-rows: 1

   * - Corner
     - 100 MHz
     - 2.44 GHz
     - Worst, 0.1 to 3 GHz
     - At (GHz)
   * - tt
     - -41.6
     - -40.6
     - -40.4
     - 2.58
   * - ss_cold
     - -40.9
     - -41.9
     - -40.9
     - 0.10
   * - ss_hot
     - -40.4
     - -40.5
     - -39.9
     - 2.67
   * - ff_cold
     - -41.5
     - -40.3
     - -40.3
     - 2.48
   * - ff_hot
     - -42.0
     - -39.5
     - -38.9
     - 2.67

With the load filter of section 2.17 the hump below the band is gone. The
worst point lies at the top of the band or just above it (2.48 to
2.67 GHz), or at 0.1 GHz at ss_cold, within 0.6 dB of the 2.44 GHz figure
at every corner, where the design with coils that can be drawn first
peaked 1.5 to 2.9 dB above it near 2.2 GHz and the landed design at
-24.4 dB (ss_cold, 1.98 GHz). The project's row ripple_peak_corners holds
the worst point to -30 dB over 20 samples at every corner (-38.57 dB worst, ss_hot sample 8 at 0.1 GHz, ``signoff run
signoff/wesplit.toml``).

5.4 The stretch rejection with coils that can be drawn
------------------------------------------------------

The stretch row cmrr_typical (40 dB at tt) was met at 40.1 dB with the old
coils and is now missed, at 34.3 dB (``signoff run signoff/wesplit.toml``).
The bound of the table above is 33.2 dB at tt, so the row needs about 6 dB
less conductance at the tail. The attempts below were each run with the ac
bench at the five corners on the extracted core, nominal.

.. list-table:: Attempts at the stretch rejection with the new coils
   :header-rows: 1

   * - Attempt
     - tt (dB)
     - Result
   * - C_tune and C_drn swept on a grid, gate bias of the landed design
     - 36.1 at best
     - 4 dB short, set by the coil's loss through C_blk
   * - C_blk raised from 3.6 to 7.2 and 10.8 pF
     - +0.1 to +0.2
     - not kept, for the area
   * - Tail trim across the coil at tail_x in place of the tail
     - within 0.1
     - no gain
   * - L_tail 9.3 to 9.9 nH and L_drn 9.1 to 9.9 nH, gate bias below vdd
     - 35.0 at best (9.6 and 9.1 nH)
     - 4.4 degrees of phase imbalance at ff_hot
   * - Mt of 450 and 600 um, L_tail 8.1 to 9.9 nH (schematic)
     - 32.0 and 30.2 at best
     - worse: the wider drain asks more of the lossy coil

The row is a stretch goal, so it gates nothing. None of these attempts met
it, because none acted on the in-phase residual that the tail's
conductance leaves. The compensation at the loads of section 6.7 does, and
meets the row at 60.29 dB (``signoff run signoff/wesplit.toml``).

6 The drawn core
================

The core (both stages, C_blk, C_drn, the coupling capacitors and the sinks)
is drawn by layout/wesplit_core.py in klayout.db and is 109.4 by 75.2 um,
8229 um2 (wesplit_core.area_um2 from ``signoff run
signoff/wesplit_core.toml``). It has zero DRC errors in the kit's KLayout
deck and in Magic's full rules, and matches its schematic in LVS. Every row
of signoff/wesplit.toml is simulated with its extracted netlist, which holds
771 fF of wiring capacitance (wesplit_core.wiring_fF, same run).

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
degrees (ff_hot). These coils could not be drawn, and section 6.5 gives
their replacement and the figures that stand now.

6.5 Retuning with coils that can be drawn
-----------------------------------------

With every coil at 9.9 nH or less, the tail and dnode were tuned on MIM
capacitance inside the drawn core. C_tune (3.85 by 3.85 um, 29.6 fF) sits on
the axis over Mt, with its bottom plate on Mt's vss lanes and its top plate
on the inner tail straps in metal4, and C_drn (8 by 13.6 um, 0.22 pF) is one
plate on the axis over the load lanes, returned to the new pin vdd_drn. The
drawing keeps its mirror symmetry and its area of 8229 um2, and ``signoff run
signoff/wesplit_core.toml`` ends in SIGNOFF PASS with core_cmrr 31.98 dB
least (ss_hot). C_blk stayed at 3.6 pF (section 5.4).

After the gate bias moved below vdd (section 2.12), L_tail and L_drn were
swept again on the extracted core with ``signoff sim signoff/wesplit.toml ac
--corner C --samples 0 --at l_tail=... --at l_drn=...``. The slow corners
gain from a smaller L_tail and ff_hot loses phase, as the table below shows.

.. list-table:: Coil sweep with the drawable coils, extracted core, nominal
   :header-rows: 1

   * - L_tail, L_drn (nH)
     - ss_hot CMRR (dB)
     - ss_cold CMRR (dB)
     - ff_hot phase imbalance (deg)
   * - 9.9, 9.9
     - 31.34
     - 32.28
     - 1.45
   * - 9.6, 9.9
     - 31.98
     - 33.09
     - 1.87
   * - 9.3, 9.9
     - 32.46
     - 33.77
     - 2.32
   * - 9.6, 9.5
     - 32.51
     - 33.49
     - 2.55
   * - 9.3, 9.1
     - 30.53
     - 34.72
     - 4.88

Over 20 samples at every corner L_tail of 9.6 nH gives a worst CMRR of
31.22 dB (ss_hot sample 8) and a worst phase imbalance of 2.05 degrees
(ff_hot sample 9), and 9.75 nH gives 30.97 dB and 1.83 degrees (``signoff
sim signoff/wesplit.toml ac --corner C --at l_tail=...``). L_tail of 9.6 nH
and L_drn of 9.9 nH were kept. Against the landed design, with its coils
that could not be drawn, the worst CMRR over mismatch fell by 3.4 dB (34.57
to 31.22 dB) and the worst phase imbalance rose by 0.31 degrees. The coils
took 2.1 dB (32.43 dB worst with the landed gate bias), the lower tail
voltage that the gate bias's headroom allows took 1.7 dB more (30.70 dB with
L_tail of 9.9 nH), and the retune of L_tail gave 0.5 dB back (sections 2.12
and 5).

6.6 The match with L_in's own parasitics
----------------------------------------

L_in carries its winding capacitance and, at g_p, the substrate branch of
ind_05_125 (3.67 kohm at 2.44 GHz), which sits in parallel with R_term
(CR-5). The match was retuned to L_in of 6.8 nH, C_sh of 10 by 10 um
(0.2 pF) and R_term of 11.5 um (711 ohm, with R_gn the same), with C_in kept
at 3.6 pF (``signoff sim signoff/wesplit.toml ac sp noise --corner C
--samples 0 --at l_in=...``, extracted core). A coil above 7.855 nH, which
takes the lighter substrate branch of ind_05_220, raised the noise figure
(8.16 dB at ss_hot with 8.3 nH), because of its series loss and the kit's
resistance floor. Coils of 6.0 to 6.6 nH with more C_sh gained only 0.1 to
0.15 dB. A higher R_term is the main lever: each 100 ohm takes about 0.3 dB
off the noise figure at ss_hot and narrows the match, so that 824 ohm gave
6.64 dB but S11 of -9.5 dB. 711 ohm keeps S11 at -12.9 dB at the worst
corner (ss_hot).

The noise figure at ss_hot is now 6.90 dB, 1.10 dB inside the 8 dB limit,
against 7.38 dB and 0.62 dB before the coils were changed (``signoff run
signoff/wesplit.toml``). That margin is what the bypass switch of the
low-gain mode will take from (CR-4).

6.7 Compensation at the loads and the tail's two spirals (RV4-1, RV4-2)
---------------------------------------------------------------------

With the drawable coils the residual was in phase with the differential
output at every corner but ff_hot, and CMRR held its limit by 1.2 dB over
20 samples and by 0.04 dB over 100. Its cause is the tail's conductance
(section 5), which no tuning recovers. M1 is driven and carries
(gm + G_tail)/gm times M2's signal current, so d_n swings more than d_p. RL1
at d_n is therefore made lower than RL2, with the same 5.73 um segments in
the same interleaved row and a shorter body (5.35 against 5.77 um, a
resistance ratio of 0.938 with the heads), so that the ratio holds over the resistor corners and its
mismatch is that of two equal strips. The follower pair rotates part of the
quadrature residual into the in-phase one, so the ratio was chosen on the
residual at the loaded outputs, for the least worst in-phase part over 2.40
to 2.48 GHz, at the five corners and the four passive crossings.

The quadrature part then sets both the CMRR and the phase row. It falls by
about 0.0035 over each 40 MHz half of the band at every corner, moves by
about 0.004 for 10% on the coils' winding capacitance, and runs from -0.012
(ss_cold) to +0.012 (ff_hot) at 2.44 GHz, because the tail node holds about
1.2 mS more susceptance with ss transistors than with ff. The tuning was
centred on the worst of the band edges at the five corners with every
coil's winding capacitance 10% low, nominal and high. The three attempts
are given in the table below. Each point was drawn, extracted and run with
``signoff sim benches/crossings.toml ac --corner C --samples 0 --at
c_wind=0.9,1,1.1 --at l_tail=...``, with RL1's body and C_drn set in
layout/wesplit_core.py at each point. The in-phase figure is the worst over
the band at the five corners and the four passive crossings, and the
quadrature figure the worst over the band at the five corners with c_wind
0.9 to 1.1.

.. list-table:: Attempts at the quadrature budget of -35 dB at the band edges (extracted core, nominal)
   :header-rows: 1

   * - Attempt
     - Tail element
     - RL1 body, C_drn
     - In phase (dB)
     - Quadrature (dB)
   * - 1
     - one spiral of 9.0 to 9.3 nH, C_tune 29.6 fF
     - 5.36 um, 0.22 pF
     - -39.1 to -38.7
     - -34.2 to -32.8
   * - 2
     - one spiral of 7 nH, C_tune 0.22 to 0.26 pF
     - 5.36 um, 0.22 pF
     - -39.8 to -41.2 (five corners)
     - -30.1 to -31.4
   * - 3
     - two spirals of 6.0 to 6.1 nH in series, C_tune 29.6 fF
     - 5.32 um, 0.35 pF
     - -40.2 to -39.9
     - -35.3 to -35.0
   * - 3, load filter of section 2.17
     - two spirals of 6.05 nH in series, C_tune 29.6 fF
     - 5.35 um, 0.35 pF
     - -43.0
     - -35.2

The smaller coil of attempt 2 runs further below its self-resonance, but
the MIM that it needs at the tail adds the cap corners' 11.5% to the spread
and steepens the slope over the band, so both edges moved out. Two spirals
of 6.0 nH in series give about the effective inductance of one of 9.15 nH
(14.5 against 15.5 nH at 2.44 GHz, counting the winding capacitance alone), but each runs further below its
self-resonance (ω²LC_wind of 0.17 against 0.41), so the element moves about
a third as much with its winding capacitance, and its slope over the band
falls by about a quarter. The two
spirals raise the element's loss from 0.52 to 0.85 mS (the middle node's
substrate branch among it), which the loads' ratio takes up. C_drn of
0.35 pF and RL1's body of 5.32 um were then set together for the least
in-phase part. C_drn's plate first covered the two central strips of the
loads, which were both RL1's, so the loads were redrawn as two mirrored
halves with RL1 and RL2 swapped (ABBA and BAAB), which keeps both centroids
on the axis and puts one strip of each under the plate. That moved the
quadrature part by about 0.001.

The load filter of section 2.17, made for the follower sinks' margin,
lifted the drains and moved the in-phase part: with RL1's body at 5.32 um
the worst became -41.0 dB (ff with passives low). RL1's body was swept
again, with the tail spirals at 6.0 nH (``signoff sim benches/crossings.toml
ac`` at the nine corners, nominal, on each redrawn core). The worst in-phase
part was -39.8, -41.0, -42.4, -43.1, -43.3 and -41.9 dB at 5.30, 5.32,
5.34, 5.35, 5.36 and 5.38 um, ff with passives low setting it below 5.36 um
and ss at 85 C with passives high above. 5.35 um was kept, because at
5.36 um the quadrature part with c_wind 0.9 reached -34.97 dB at ff_hot.
At 5.35 um the 5% crossing of L_tail low gave 2.52 degrees at ff_hot with
passives high, so the tail spirals were swept from 6.0 to 6.05 nH: the
worst phase over the L_tail crossings fell from 2.52 to 2.40 degrees, and
the worst quadrature part with c_wind 0.9 to 1.1 at the five corners from
-35.07 to -35.49 dB (ff_hot, c_wind 0.9); over the nine corners it is
-35.19 dB (ss_hot_rc_high, c_wind 1.1).

The in-phase residual is then -43.0 dB at worst over the band, the nine
corners and c_wind 0.9 to 1.1 (ff with passives low), inside the plan's
budget of -42 dB at the crossings, and the quadrature part is -35.2 dB at
worst, inside the aim of -35 dB (``signoff sim benches/crossings.toml ac
--corner`` with the nine corners, ``--samples 0 --at c_wind=0.9,1,1.1``).

The table below gives the residual at each corner before and after, nominal
(``signoff sim signoff/wesplit.toml ac --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``). Before is the design with
equal loads and one 9.6 nH tail coil, after is this one. The in-phase and
quadrature parts are cm_in_phase_db and cm_quadrature_db at 2.44 GHz, and
the band figures are the worst of each over 2.40 to 2.48 GHz.

.. list-table:: Residual common mode by corner, extracted core, nominal
   :header-rows: 1

   * - Corner
     - CMRR before (dB)
     - In phase before (dB)
     - Quadrature before (dB)
     - CMRR after (dB)
     - In phase after (dB)
     - Quadrature after (dB)
     - Band in phase, quadrature after (dB)
   * - tt
     - 34.31
     - -34.3
     - -57.7
     - 60.29
     - -61.5
     - -66.5
     - -60.2, -49.6
   * - ss_cold
     - 33.09
     - -33.7
     - -41.6
     - 38.80
     - -67.4
     - -38.8
     - -64.0, -36.9
   * - ss_hot
     - 31.98
     - -32.2
     - -45.6
     - 39.89
     - -45.2
     - -41.4
     - -44.9, -38.7
   * - ff_cold
     - 35.83
     - -36.8
     - -42.9
     - 41.42
     - -44.2
     - -44.7
     - -44.2, -41.8
   * - ff_hot
     - 34.37
     - -36.6
     - -38.3
     - 37.79
     - -54.1
     - -37.9
     - -53.7, -36.3

Over 20 samples at every corner (``signoff run signoff/wesplit.toml``) the
worst CMRR is 37.31 dB (ff_hot sample 9) against 31.22 dB before, and the
worst phase imbalance 1.86 degrees (ff_hot sample 11) against 2.05. With
the coils' winding capacitance 10% low and high (rows cmrr_coil_tolerance
and phase_coil_tolerance) the worst is 36.37 dB and 2.03 degrees, both at
ff_hot with c_wind 0.9, inside the phase budget of 2.2 degrees. The mean
less three sigma of CMRR over 20 samples (row cmrr_3sigma) is 36.74 dB or
more at every corner (least at ff_hot). The stretch rejection at tt is
60.29 dB nominal. Over 100 samples (``make mismatch SAMPLES=100``,
doc/records/mismatch.csv) the worst CMRR is 36.96 dB at the five corners
(ss_cold sample 75) and 36.09 dB with the coils' capacitance 10% off
(ff_hot with c_wind 0.9), against 30.04 dB before, and the worst phase
imbalance 1.88 degrees (ff_hot sample 72) and 2.05 degrees (ss_cold with
c_wind 1.1).
The drawing keeps its area of 8229 um2, and DRC and LVS pass (``signoff
run signoff/wesplit_core.toml --only drc,lvs``).

7 Crossings
===========

``make crossings`` runs the ac, sp, noise and current benches (extracted
core) and the op bench (schematic) at every step of the specification's
ranges, nominal, at the five corners and at the four ends of the passives
against the transistors (ss and ff devices with resistors and capacitors
both low at -40 C, both high at 85 C). The steps are the two supply ends at
each temperature, every coil 5% low and high, every coil's winding
capacitance 20% low and high, and every coil at the kit spiral's Q of 7.5.
It writes doc/records/crossings.csv and the table below, which name the
command, the views, the commit and the date. Margins are in mV above
saturation, gds is Mt's, and the bias column is the least margin of the 14
bias devices, each held to 100 mV.

.. include:: records/crossings.rst

Every crossing meets every limit of the specification. Ten crossings miss
a bias margin, all at ss devices at 85 C with the passives high
(ss_hot_rc_high), and all on the same device: the gate bias's replica pfet
Mpr is 30 mV from triode there (section 2.17). The miss is listed in
signoff/pending. Every other bias device keeps 110 mV or more at every
crossing (the follower sink Ms1 at ss_hot_rc_high with L_drn 5% high), and
the mixer copy's sink 114 mV (ss_hot). The closest approach of each figure
is given in the table below.

.. list-table:: Closest approach over the crossings (make crossings, nominal)
   :header-rows: 1

   * - Figure
     - Crossing
     - Value
     - Limit
   * - CMRR
     - ss_hot_rc_high, L_tail 5% high
     - 34.68 dB
     - at least 30 dB
   * - Phase imbalance
     - ff_hot_rc_high, L_tail 5% low
     - 2.41 deg
     - at most 2.5 deg
   * - Noise figure
     - ss_hot, every coil at the kit spiral's Q of 7.5
     - 7.24 dB
     - at most 8 dB
   * - S11
     - ss_hot, L_in 5% low
     - -9.90 dB
     - at most -8 dB
   * - Gain
     - ss_hot, every coil at the kit spiral's Q of 7.5
     - 13.19 dB
     - at least 6 dB
   * - Mt's gds
     - ss_cold_rc_low, Q of 7.5
     - 0.871 mS
     - 0.9 mS in the plan's budget

The coils' winding capacitance moved 20% at ss_hot, which missed both the
CMRR and the phase row as landed (29.58 dB and 2.55 degrees), now gives
35.37 dB and 2.20 degrees or better at every corner (ss_hot_rc_high with
the winding capacitance 20% high, section 6.7).

8 The equation model
====================

wesplit/model.py predicts the balun's figures from the design's own
equations, with parameters taken from block simulations at the corner that
it is given. wesplit/parameters.py builds them. Each transistor of the core
is copied and held at its operating point, and a short AC run of the copy
gives its gate, drain and source admittances at each frequency, from which
gm, gmb, gds, Cgs, Cgd, Cgb, Cdb, Csb, Cds and Cm are named. Each passive
part (the L-section with R_term and C_sh, the tail and dnode elements, each
coil with its spiral's capacitance, the loads, the coupling capacitors and
the supply filters) is run alone. The core's wiring capacitance is read from
the extracted netlist net by net, each side with its own, and each device
is found there by the nets at its terminals, because the extraction
renumbers devices. The bias and the mixer copy enter as simulated
multi-ports with their noise.

wesplit/equations.py holds the equations: the L-section's step-up and input
impedance, each pair's odd- and even-mode half circuits, Z21odd and the
needed Zcp = -Z21odd/2 beside the Zcp that each element presents, the
2gm/G_tail bound, and the noise factor summed from each source. The figures
come from one nodal solution of the small-signal circuit built from named
stamps (each transistor, each passive part and each wiring capacitor), and
the stage gains from its node voltages. The odd- and even-mode two-ports of
the stability rows are still the blocks' simulated multi-ports joined by
scikit-rf, and that join is tested on an attenuator and a line. The
transistors' figures are simulated in the same run.

The first cut took gm, gds and the capacitances from each transistor's
operating point and gave 30.9 dB of CMRR at tt against 60.3 dB. Three terms
were missing. Cdb was taken from the charge model's bulk column, which does
not act while the bulk is at vss, so Mt's drain came out 153 fF too large
and mistuned the tail. The operating point's gm is the channel's, about
1.5% above what the terminals see (37.00 against 36.44 mS for M1 at tt),
most likely through the diffusions' resistance, which was not confirmed.
The drain's charge follows the gate nearly as much as Cgd does (Cm of
44.6 fF against Cgd of 46.5 fF in M1), which a reciprocal Cgd leaves out.
Taking each transistor's admittance matrices whole from the AC run of its
copy closed the gap. Because the model is then built from the same
small-signal content as the simulator, it agrees to within 0.022 dB, and
it departs only where a stamp or a part is left out. The needed Zcp that it
prints is the designer's rule, which nulls the even mode exactly only with
the charge referred to the source; Cgb, Cdb and gmb sit on the bulk, so the
nodal solution and not the rule gives the figure.

The needed and presented Zcp at tt on the extracted core are -108 - j482
and 175 - j307 ohm at the tail, and 49 + j897 and 54 - j342 ohm at dnode
(``make model``). They differ from section 1's, which are of the schematic.
The planted slip of both tail spirals to 0.605 nH moves the presented tail
Zcp to 2.0 + j1.5 ohm, and the model and the transistors both read 1.64 dB
of CMRR at tt, which row model_cmrr catches.

The model's figures at every corner beside the transistors' are in
doc/records/model.csv (``make model``), and the table below gives them from
the model bench of ``signoff run signoff/wesplit.toml``, extracted core,
nominal.

.. list-table:: Model figures at each corner (extracted core, nominal, ``signoff run signoff/wesplit.toml``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - CMRR (dB)
     - 60.31
     - 38.80
     - 39.89
     - 41.42
     - 37.79
   * - Stage 1 alone (dB)
     - 63.07
     - 38.20
     - 38.42
     - 41.78
     - 38.25
   * - K, odd mode, least
     - 89.3
     - 77.7
     - 116.2
     - 69.4
     - 110.0
   * - \|delta\|, odd mode, largest
     - 0.922
     - 0.919
     - 0.924
     - 0.921
     - 0.925
   * - K, even mode, least
     - 137.5
     - 109.6
     - 229.7
     - 100.7
     - 197.5
   * - \|delta\|, even mode, largest
     - 0.924
     - 0.921
     - 0.928
     - 0.922
     - 0.929
   * - Noise figure (dB)
     - 5.39
     - 4.29
     - 6.92
     - 3.87
     - 6.46

The largest \|delta\| is at 0.1 GHz, where the input's DC block and the
output coupling capacitors leave both ports nearly reflecting. With the
compensation at the loads (section 6.7), stage 1 alone gives 38.2 dB or
more at every corner, and stage 2 adds -2.8 to +1.5 dB. The whole circuit's
row is met at every corner over mismatch (37.31 dB worst, ff_hot sample 9).

Splitting the top level into wesplit_match, wesplit_amp and the bias, so that
the model can simulate each block as the benches see it, left every nominal
figure as it was but moved the mismatch samples. The seed of each sample is
fixed, and ngspice takes the draws device by device as it expands the
netlist, so a new hierarchy or a new device gives each device another draw.
The same holds for every device added since, such as C_tune and the gate
bias's new devices, so the worst sample of a row can move between designs
whose nominal figures are close.

A slip of each tail spiral to 0.605 nH for 6.05 nH, planted as a fault,
leaves the tail strongly inductive at 2.44 GHz, and row model_cmrr catches
it (faults check of ``signoff run signoff/wesplit.toml``). The slip of the
single coil that it replaces, 0.96 nH for 9.6 nH, took the model's CMRR to
2.6 dB at tt. With the old coils, swapping L_tail for L_drn was tried as
the fault first and was not caught (CMRR stayed at 35.2 dB or more).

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

``signoff sim --at NAME=...`` reaches the decks of a bench, but not the
decks that the model's command writes for itself: ``model --at
l_tail=0.96n`` printed the same figures as the design. A trial of the
model's fault is therefore made on a copy with the patch applied.

wesplit_coil solves its series resistance from the coil's value, so a coil
that is already capacitive at 2.44 GHz (a 28.5 nH value with a spiral's
capacitance) has no solution and ngspice stops on a parameter of -nan. The
run fails, which is the wanted outcome for a coil that cannot be drawn.
