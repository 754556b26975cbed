=============================
wesplit design review record
=============================

1 Scope
=======

The plan was reviewed before circuit design by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete case,
the plan was fixed, and no limit of the specification was eased. The table
gives the failing case, its severity, the fix and the bench, row or test that
covers it in this project. Figures quoted are from ``signoff run
signoff/wesplit.toml`` on the schematic unless another run is named.

2 First review
==============

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Without a shunt capacitor at the driven gate the series coil matches only
       near 50 ohm, so the match gives no step-up and the gain falls to 4 to
       5 dB at ss_hot.
     - serious
     - C_sh (cap_mim_m3_1) at g_p and a higher R_term. The design went further
       than the plan, to 610 ohm (see the design notes), with L_in of 9.5 nH.
     - Rows s11 and gain at all five corners (benches sp and ac). Worst S11
       -11.2 dB and worst gain 11.0 dB, both at ss_hot.
   * - DR-2
     - The noise budget was infeasible. A pair driven on one gate carries the
       noise of both devices and both loads, and NF reached 8.2 to 9.4 dB.
     - serious
     - Step-up to a high gate termination, gm near 30 mS per device at 3 mA,
       budgets added as noise factors.
     - Row noise_figure at all five corners (bench noise). 5.9 dB at tt, 7.6 dB
       at ss_hot.
   * - DR-3
     - -Z21odd/2 of the common-source pair is capacitive, so tuning the tail to
       the plan's sign, or adding a MIM to the tail, leaves 21 to 28 dB.
     - serious
     - The element supplies Y_elem = 1/Zcp - Y_node. The tail gets L_tail in
       series with C_blk, resonating below 2.40 GHz.
     - Bench tuning (``make tuning``) prints -Z21odd/2, the tail's own
       admittance and the element as built. The tt record is in the design
       notes. Row cmrr at all corners.
   * - DR-4
     - The tail's conductance bounds stage 1 at 2gm/G_tail. A short tail sink
       near triode gives 21 to 26 dB.
     - serious
     - Mt of 300 x 1 um with the tail at 0.60 V, gm of 30 mS per device.
     - Rows cmrr and function at all corners. Bench tuning prints Mt's gds
       (0.52 mS at tt) and the tail's conductance. The crossings run is not
       done yet and is listed in signoff/pending.
   * - DR-5
     - Stage 2 cannot add 6 dB with a coil of Q 10, because the coil's loss is
       of the order of the admittance that the node needs.
     - minor
     - Stage 2 is budgeted at 0 to 5 dB and stage 1 meets the cmrr row alone.
     - The model bench, which prints stage1_cmrr_db beside cmrr_db, is not
       built yet and is listed in signoff/pending. The tuning sweep in the
       design notes gives the stage-2 share at tt.
   * - DR-6
     - A step response judged on v+ - v- alone cannot see an even-mode ring.
     - serious
     - ring_ratio is the largest late over early peak-to-peak of v+ - v-,
       v+ + v-, v(tail) and v(dnode).
     - Row step_decay (bench step), and the tests of wesplit/measure.py in
       which a common-mode ring alone gives a ratio above 0.1.
   * - DR-7
     - res_high_po has one head, not two, so a load sized with two heads reads
       low and costs gain.
     - serious
     - Loads and every other res_high_po are sized with one head of
       345.8/(w + 0.156) ohm at r0.
     - Row gain at ss_hot, and the drain voltages printed by bench current
       (1.37 V at tt, 1.16 V at ss_cold).
   * - DR-8
     - A disabled mirror left iref floating, so the 20 uA drove it into
       junction breakdown or forward bias.
     - minor
     - With en low an nfet shunts iref to vss and every bias line is pulled
       to vss.
     - Bench current prints iref_off_v (7.8 mV at tt) and idd_off_ua (20 uA
       at tt, which is the bench's own reference shunted to vss). Bench
       function starts with en low.
   * - DR-9
     - L_drn ties dnode to vdd, so supply ripple at 2.44 GHz reaches dnode
       directly.
     - minor
     - An RC filter (25 ohm, 20 pF) at the supply end of L_drn, and another
       (25 ohm, 29 pF) feeding the stage-1 loads.
     - Row ripple_2g44, 20 samples at tt (bench ripple): -36.3 dB worst.
   * - DR-10
     - L_drn's series resistance drops DC, which the headroom budget left out.
     - minor
     - The headroom budget includes the coil's and the filter's drop.
     - Bench current prints dnode_v (1.61 V at tt, 1.44 V at ss_cold).

3 Second review
===============

A second reading of the plan gave the two cases in the table below. Both held
for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A passive copy of the driven gate's network at g_n adds its own noise,
       which the pair amplifies as it does the signal, and NF reaches 8 dB at
       ss_hot. Grounding g_n instead lets drain ripple through Cgd become a
       differential input, near -20 dB against the -30 dB ripple row.
     - serious
     - g_n has the same 610 ohm to vg as g_p, for the same source at low
       frequency, and a 3.6 pF bypass, so its resistance is 0.3 ohm at
       2.44 GHz. RC filters on the load supply and on the supply end of L_drn
       hold the ripple row.
     - Rows noise_figure (all corners) and ripple_2g44 (20 samples at tt).
   * - R2-2
     - A noise bench whose source resistor sits at the corner's temperature
       reads the noise factor against a 358 K source at 85 C, and passes a
       figure that is 0.7 dB over the limit when referred to 290 K.
     - serious
     - The bench's source resistor is noiseless, so inoise holds the balun's
       added noise alone, and wesplit/measure.py adds the source's 4kT0R at
       290 K: F = 1 + inoise^2 / (4 k 290 K 50 ohm).
     - Row noise_figure at all corners, and the noise tests of
       wesplit/measure.py.
