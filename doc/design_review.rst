=============================
wesplit design review record
=============================

1 Scope
=======

The plan was reviewed before circuit design by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete case,
the plan was fixed, and no limit of the specification was eased. The table
gives the failing case, its severity, the fix and the bench, row or test that
covers it in this project. Figures are from ``signoff run
signoff/wesplit.toml`` with the extracted core, unless another run or view
is named. Sections 2 to 5 give the figures of the design as it stood when
each finding was closed, with coils larger than the kit can draw, except
where a figure names the run of today's design. Section 6 gives those of
the design with coils that can be drawn, section 7 those of the design with
unequal loads and two tail spirals, which stand now, and section 8 the
findings on the model and the documents.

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
       than the plan. R_term is now 711 ohm with L_in of 6.8 nH, the kit's
       largest spiral scaled by value (design notes, section 6.3).
     - Rows s11 and gain at all five corners (benches sp and ac). Worst S11
       -12.64 dB and worst gain 13.88 dB, both at ss_hot (``signoff run signoff/wesplit.toml``,
       commit 2e52369939b7).
   * - DR-2
     - The noise budget was infeasible. A pair driven on one gate carries the
       noise of both devices and both loads, and NF reached 8.2 to 9.4 dB.
     - serious
     - Step-up to a high gate termination, gm near 30 mS per device at 3 mA,
       budgets added as noise factors.
     - Row noise_figure at all five corners (bench noise). 5.39 dB at tt,
       6.92 dB at ss_hot (``signoff run signoff/wesplit.toml``, commit 2e52369939b7).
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
     - Mt of 300 x 1 um. The tail sits at 0.50 to 0.63 V over the corners
       with gm of 33 to 48 mS per device (op and tuning benches, schematic,
       nominal).
     - Rows cmrr and function at all corners. Bench tuning prints Mt's gds
       (0.58 mS at tt, schematic) and the tail's conductance, and the
       crossings run prints Mt's gds at every crossing (0.87 mS at most,
       ss_cold with passives low and the coils' Q at 7.5, make crossings).
   * - DR-5
     - Stage 2 cannot add 6 dB with a coil of Q 10, because the coil's loss is
       of the order of the admittance that the node needs.
     - minor
     - Stage 2 is budgeted at 0 to 5 dB. As landed, stage 1 met the cmrr
       row alone only at tt (31.0 dB at ss_hot), and the text that said
       otherwise was wrong. With the compensation at the loads stage 1
       alone gives 38.2 dB or more at every corner.
     - The model bench prints stage1_cmrr_db, the CMRR at d_p and d_n in the
       joined blocks, beside cmrr_db at every corner (``signoff sim
       signoff/wesplit.toml model``, extracted core, nominal). Stage 1 alone
       gives 63.1 dB at tt and 38.2 to 41.8 dB at the other corners, and
       stage 2 adds -2.8 to +1.5 dB (model bench of ``signoff run signoff/wesplit.toml``).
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
       (1.36 V at tt, 1.16 V at ss_cold).
   * - DR-8
     - A disabled mirror left iref floating, so the 20 uA drove it into
       junction breakdown or forward bias.
     - minor
     - With en low an nfet shunts iref to vss and every bias line is pulled
       to vss.
     - Bench current prints iref_off_mv (7.8 mV at tt) and idd_off_ua (20 uA
       at tt, which is the bench's own reference shunted to vss). Bench
       function starts with en low.
   * - DR-9
     - L_drn ties dnode to vdd, so supply ripple at 2.44 GHz reaches dnode
       directly.
     - minor
     - An RC filter at the supply end of L_drn, and another feeding the
       stage-1 loads (now 86 ohm with 20 pF and 17 ohm with 145 pF).
     - Row ripple_2g44, 20 samples at tt (bench ripple): -40.32 dB worst
       (``signoff run signoff/wesplit.toml``, commit 2e52369939b7).
   * - DR-10
     - L_drn's series resistance drops DC, which the headroom budget left out.
     - minor
     - The headroom budget includes the coil's and the filter's drop.
     - Bench current prints dnode_v (1.60 V at tt, 1.43 V at ss_cold).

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

4 Review of the first landing
=============================

The landed schematic was run over mismatch, with extra wiring capacitance,
with gate resistance in the pair and with coil tolerance. The findings are
listed in the table below, with the repair made for each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The mixer copy's gates sat at a fixed 0.8 V near threshold, so its
       sink was in triode and the pair drew 0.75 mA at tt instead of 3 mA.
     - serious
     - A replica sets the copy's gate bias: one pair finger at the pair's
       current density on a resistor that holds the tail where the sink
       stays in saturation.
     - Bench current prints mixer_pair_ma at each corner (2.88 to 2.95 mA,
       schematic), and bench op its sink's margin (114 mV or more).
   * - RV-2
     - The loads' contact heads set the common-mode spread, so the worst of
       20 samples fell to 30.4 dB at ff_hot.
     - serious
     - Each load is four 5.73 by 5.77 um segments in parallel at the same
       100 ohm. The sensitivity bench ranks each pair's share.
     - Row cmrr, 20 samples at every corner: 34.6 dB worst (ss_cold,
       extracted core, ``signoff run signoff/wesplit.toml``). Bench sensitivity at tt and ss_hot, recorded in the
       design notes (loads from 99.6% to 84% of the variance at tt).
   * - RV-3
     - The follower sinks sat 10 mV above saturation at ss_hot and 13 mV at
       ss_cold.
     - serious
     - nfet_01v8_lvt followers and sinks of 150 x 1 um.
     - Bench current prints every sink's drain voltage, and bench op each
       device's margin above saturation, recorded in the design notes for
       every corner (169 mV or more for every sink of the balun).
   * - RV-4
     - Phase imbalance reached 2.55 degrees at ff_hot in the worst of 20
       samples.
     - serious
     - Retuning of L_tail and L_drn for the wider pair, which centred the
       quadrature residual over the corners.
     - Row phase_imbalance, 20 samples at every corner: 1.74 degrees worst
       (ff_hot, extracted core, ``signoff run signoff/wesplit.toml``).
   * - RV-5
     - The kit's models have no gate resistance, so the noise row never saw
       the pair's gates.
     - serious
     - The pair is drawn with 4 um fingers contacted at both ends, and the
       resistance computed from the drawn geometry is carried as r_gate in
       series with each gate in the top level.
     - Row noise_figure at every corner with r_gate in the netlist: 7.38 dB
       worst (ss_hot, extracted core). The computation is in the design
       notes.
   * - RV-6
     - Wiring capacitance and the conductance floor left no room for layout.
     - serious
     - A pair of 192 um (gm near 37 mS at tt) and a tail raised to 0.75 V,
       which cut Mt's gds. The design notes split the residual into its
       in-phase and quadrature parts and give the tail's conductance by its
       parts at every corner.
     - Rows cmrr and phase_imbalance on the extracted core (34.6 dB and
       1.74 degrees worst of 20 samples), and row core_cmrr of the drawn
       core's configuration (36.6 dB least, ss_cold).
   * - RV-7
     - L_in 5% low gave S11 of -9.76 dB at ss_hot, and a Q of 8 cost up to
       0.9 dB of rejection.
     - minor
     - None needed. The retuned match leaves more room.
     - The crossings run (``make crossings``), recorded in
       doc/records/crossings.csv and the design notes.
   * - RV-8
     - ``make typical`` printed the current bench's raw measures with the
       source's sign.
     - minor
     - The current bench writes its vectors and the post prints each figure
       once, named and in its unit.
     - Reading ``make typical`` output, and the current tests of
       wesplit/measure.py.

5 Review of the plan for the drawn core and the model
=====================================================

The plan for the drawn core and the model was read against the
specification and the sign-off tool's behaviour. The findings are listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RP-1
     - In a configuration of kind analog a row fails when its bench holds a
       listed cell with no layout, and the coils can never have one.
     - serious
     - signoff/wesplit_core.toml lists wesplit_core alone, and the benches
       include every block's file through benches/fixture.spice.
     - ``signoff run signoff/wesplit_core.toml`` in CI.
   * - RP-2
     - The extracted core is flat, so the model cannot simulate the stages
       apart.
     - serious
     - The model takes the core with its coils as one four-port and probes
       d_p and d_n, which are nets of the core and keep their names.
     - The model bench simulates wesplit_amp (the extracted core with its
       gate resistors, coils and supply filters) as one block, with the
       bias and the vdd transfer as further ports. Row model_agreement holds
       its CMRR to the whole circuit's: within 4e-5 dB at every corner.
   * - RP-3
     - A planted slip inside the drawn core moves no figure once every run
       simulates the extracted core.
     - serious
     - The circuit faults are planted outside the core: R_term's length
       typed 0.95 um for 9.5 um in the input network, and L_tail typed
       2.45 nH for 24.5 nH in the top level.
     - The two circuit [[fault]] entries in signoff/wesplit.toml. The first is
       caught by row s11 and the second by row model_cmrr (8.8 dB at tt).
   * - RP-4
     - The bare pair's even-mode two-port shows a negative input resistance
       that the loaded circuit does not have.
     - serious
     - The stability two-ports are taken from rf_in through the input
       network.
     - Rows stability_odd_k, stability_odd_delta, stability_even_k and
       stability_even_delta at every corner, from the mixed-mode three-port
       rf_in to out_p and out_n. K is at least 55 (odd, ff_cold) and \|delta\|
       at most 0.925 (even, ff_hot), largest at 0.1 GHz, where the DC blocks
       leave both ports nearly reflecting.
   * - RP-5
     - The crossings left out fast and hot at low supply.
     - serious
     - The crossings include ff at 1.62 V and 85 C and ss at 1.98 V and
       -40 C, and ``make layout extract`` runs DRC as well as LVS.
     - ``make crossings`` and ``make layout extract``.

6 Review of the signed-off design, and of the plan for coils that can be built
==============================================================================

The signed-off design was read and run against the specification, and the
plan's change for coils that can be drawn was worked through with runs of
the extracted core. The findings on the commands, the checks, the coils, the
bias and the supply ripple are listed in the table below. Figures are from
``signoff run signoff/wesplit.toml`` with the extracted core, except where
another run is named. The findings on the model and the documents follow
with the next change.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV3-4
     - The Makefile tested the status of ``head`` after each bench, so
       ``make typical`` with a broken configuration exited 0.
     - serious
     - Recipes run in bash with pipefail, and the figures are printed by
       wesplit.simout, which fails when a bench printed none.
     - tests/test_first_command.py: ``make typical`` in a fresh clone with
       signoff/wesplit.toml removed exits non-zero and names the file.
   * - RV3-5
     - A supply current read with the source's sign (-8.5 mA) met the
       11 mA limit.
     - minor
     - A supply current at or below zero is an error of the measurement.
     - The current tests of tests/test_measure.py (-8.5 mA and 0 fail).
   * - RV3-6
     - benches/crossings.py passed over a figure that a bench did not print,
       so a crashed bench read as met.
     - serious
     - A missing figure is listed as not measured and fails the crossing.
     - tests/test_crossings.py.
   * - RV3-7
     - The input 1 dB compression is -13.86 dBm at tt (row input_p1db), below the -10 dBm that
       a Bluetooth LE receiver must take.
     - serious for the product, not a row
     - The low-gain mode of the plan, a switched pad ahead of L_in (section
       9).
     - The low-gain rows of section 9.
   * - RV3-8
     - In a fresh clone ``make typical`` found no drawn core and exited 0.
     - serious
     - Every target that simulates depends on build/gds/wesplit_core.gds,
       which a file target draws from layout/wesplit_core.py.
     - tests/test_first_command.py: ``make typical`` in a fresh clone with
       an empty HOME builds its environment, draws the core, prints the
       seven figures and exits 0.
   * - RV3-9
     - L_tail of 24.5 nH and L_drn of 28.5 nH were 2.5 and 2.9 times the
       kit's largest spiral, and with a spiral's capacitance they would be
       capacitive in the band.
     - serious
     - Every coil is at most 9.9 nH and carries the kit spiral's
       parasitics (design notes, section 1.1). The tail and dnode are tuned
       on MIM inside the drawn core (C_tune 29.6 fF, C_drn 0.22 pF), with
       L_tail 9.6 nH, L_drn 9.9 nH and L_in 6.8 nH. The tail's element is
       now two spirals of 6.05 nH and C_drn 0.35 pF (section 7).
     - Every row at every corner with the new coils (CMRR 31.22 dB worst,
       ss_hot sample 8; phase imbalance 2.05 degrees, ff_hot sample 9),
       tests/test_coil.py, and the crossings of CR-3. A run with the kit's
       own ind_05_220 in place of L_tail and L_drn, outside the project,
       gave CMRR within 0.1 dB of the rule's 9.9 nH coil at every corner
       (design notes, section 1.1).
   * - RV3-10
     - The gate replica's pfet XMPR sat 134 mV into triode at ss_cold, so vg
       followed vdd there.
     - minor
     - vg comes from a strong-inversion diode on a res_high_po resistor, fed
       by a wide pfet source with its own diode, 1.41 to 1.43 V at every
       corner. The tail falls to 0.49 to 0.63 V, which costs about 2 dB of
       CMRR (design notes, section 10.12).
     - The op bench prints the margin of every bias device (XMPR 126 mV at
       ss_cold and 110 mV at ss_hot). Rows ripple_100m_corners and
       ripple_2g44_corners, 20 samples at every corner (-39.5 dB and
       -38.9 dB worst).
   * - RV3-11
     - The dnode tank peaked at -24.4 dB between the sampled frequencies.
     - minor
     - C_drn returns to the filtered vdd_drn, and both supply filters are
       stiffer. The ripple bench sweeps 0.1 to 3 GHz and prints the worst
       point and its frequency.
     - Row ripple_peak_corners, 20 samples at every corner (-37.3 dB worst,
       ff_hot). The worst point still lies below the band, 1.5 to 2.9 dB
       above the 2.44 GHz figure, which is listed in signoff/pending.
   * - CR-1
     - With the first coil rule the best nominal CMRR at ss_hot was 30.7 dB,
       and over 20 samples CMRR or phase imbalance missed.
     - serious
     - The coil rule of CR-2, the tuning on MIM net of the coils' own
       capacitance, and the bound 2gm/G_tail budgeted at every corner with
       the coil's loss through C_blk and the -1/(2gm) part included.
     - The tuning bench prints the needed and presented Zcp of each stage
       and stage1_bound_db (30.4 dB at ss_hot to 36.6 dB at ff_cold,
       schematic, design notes section 5). Rows cmrr and phase_imbalance as
       for RV3-9.
   * - CR-2
     - A series loss of wL/10 on the bare coil gives a 9.9 nH coil a Q of
       3.6 at its terminals.
     - serious
     - The series resistance is solved for a terminal Q of 10 with one end
       and the substrate grounded, and is never below the kit spiral's own
       4.118 ohm scaled by value.
     - tests/test_coil.py runs each coil of the top level in ngspice at
       2.44 GHz against the rule computed in Python, and the kit cell's own
       figures (Q 7.54, 18.7 nH). The crossing at the kit's Q of 7.5.
   * - CR-3
     - A crossing of 50% on the coils' capacitance cannot pass.
     - serious
     - The crossings move every coil's winding capacitance by 20% and set
       every coil's Q to 7.5, at tt and at ss_hot, the corner worst for
       CMRR.
     - ``make crossings``, recorded in doc/records/crossings.csv. At tt all
       three meet every limit. At ss_hot 20% low gives 2.55 degrees and 20%
       high gives 29.58 dB and 2.504 degrees, both listed in
       signoff/pending.
   * - CR-4
     - The noise row left no room for the low-gain mode's bypass switch.
     - serious
     - The match was retuned with L_in's own parasitics and R_term of
       711 ohm. The bypass switch's own budget of 2 ohm came with the
       low-gain mode, which retuned the match again (section 9).
     - Row noise_figure: 6.92 dB at ss_hot, 1.08 dB inside the limit
       (``signoff run signoff/wesplit.toml``, commit 2e52369939b7).
   * - CR-5
     - Scaling ind_05_220 by value puts a substrate branch of 5.36 kohm at
       g_p where the nearer kit cell has 3.67 kohm.
     - minor
     - The substrate branch is the nearest kit cell's, so L_in of 6.8 nH
       carries ind_05_125's 357 fF and 3.67 kohm.
     - tests/test_coil.py and row noise_figure.

7 Review of the design with coils that can be drawn, and of the plan for load compensation
===========================================================================================

The design with coils that can be drawn was run over 100 samples, at
corners that the crossings skipped and at the passive crossings, and the
plan for compensation at the loads was tried on the extracted core. The
findings and the runs that now cover them are listed in the table below.
Rows named here are in ``signoff run signoff/wesplit.toml``, and the
crossings and the 100-sample record are made by ``make crossings`` and
``make mismatch SAMPLES=100``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV4-1
     - CMRR held its limit by 0.04 dB over 100 samples (30.04 dB at
       ss_cold), with a residual in phase with the output that no tuning
       recovers.
     - serious
     - RL1 at d_n is 6.2% below RL2 (bodies of 5.35 and 5.77 um in one
       interleaved row), set on the residual at the loaded outputs. The
       worst CMRR over 100 samples is 36.96 dB at the five corners and
       36.09 dB with the coils' capacitance 10% off.
     - Rows cmrr and phase_imbalance (20 samples, every corner), the
       stretch row cmrr_typical, row cmrr_3sigma, and
       doc/records/mismatch.csv (100 samples).
   * - RV4-2
     - With the coils' winding capacitance 10% off, the phase imbalance
       reached 2.66 degrees at ff_hot, a corner that the crossings skipped.
     - serious
     - The tail's element is two spirals of 6.05 nH in series, which move a
       third as much with their capacitance, and the tuning is centred over
       the five corners and c_wind 0.9 to 1.1. The crossings run every step
       at every corner.
     - Rows cmrr_coil_tolerance and phase_coil_tolerance (c_wind 0.9 and
       1.1, 20 samples, every corner), and doc/records/crossings.csv.
   * - RV4-3
     - The plan said that dnode must present the pair's Zcp and that stage
       1 meets the row alone. Neither holds.
     - minor
     - The design notes say that dnode is tuned for the least output
       common mode and is left capacitive, and give the needed and
       presented Zcp of both nodes and stage 1's own figure at every
       corner.
     - The tuning bench at every corner, and the model bench's
       stage1_cmrr_db.
   * - RV4-4
     - The worst supply ripple over 0.1 to 3 GHz lay near 2.2 GHz, driven
       through vdd_load, while the pending row named the vdd_drn filter.
     - minor
     - The load filter is five strips of 17 ohm with 145 pF in place of
       29 ohm and 87 pF, which holds vdd_load stiffer near 2.2 GHz. The
       worst ripple over 0.1 to 3 GHz now lies at 2.48 to 2.67 GHz or at
       0.1 GHz, within 0.6 dB of the 2.44 GHz figure at every corner
       (nominal), and the pending row is removed.
     - Row ripple_peak_corners (20 samples, every corner).
   * - RV4-5
     - The top level's header misstated the coils' Q. The settling from
       enable was not measured, and out_p rose above the supply on
       disable.
     - minor
     - The header gives each coil's terminal Q, and the Q crossing moves
       every coil. The function bench prints the settling of the tail and
       of the differential output from en rising (936.8 ns at ss_cold, the
       slowest corner), and the outputs' peaks on disable. The outputs rest
       at the mixer's own gate bias, 59 mV above a 1.62 V supply at
       ss_cold even while enabled, so they are not held within the balun's
       supply. The kick is common-mode and meets no junction, and the mixer
       pair's gate-source and gate-drain voltages stay within 1.13 and
       0.16 V (design notes, section 10.16).
     - The function bench's settle_ns and disable figures at every
       corner. No row gates them.
   * - CM-1
     - The quadrature budget was stated at the band's centre, and at
       ss_cold with c_wind 1.1 the band edge reached -34.1 dB.
     - serious
     - The quadrature part is taken as the worst over the band
       (cm_quadrature_band_db), and the tuning is centred on the band
       edges. It is -35.49 dB at worst at the five corners (ff_hot,
       c_wind 0.9) and -35.19 dB at the passive crossings, inside the aim
       of -35 dB. The phase imbalance over 20 samples with c_wind 0.9 and
       1.1 is 2.03 degrees at worst, and over 100 samples 2.05 degrees.
     - Rows phase_imbalance, phase_coil_tolerance and
       cmrr_coil_tolerance, and doc/records/mismatch.csv at ss_cold with
       c_wind 1.1 and ff_hot with c_wind 0.9.
   * - CM-2
     - The follower pair turns quadrature into in-phase residual, worst at
       ss devices with passives high, a crossing left out, where the
       follower sinks and the replica pfet were 37 and 30 mV from triode.
     - serious
     - The loads' ratio is set on the outputs at the five corners and the
       four passive crossings, and the crossings gain ss_hot_rc_high and
       ff_cold_rc_low with every bias device's margin. The in-phase part is
       -43.0 dB at worst over the nine corners. The load filter's drop
       went from 170 to 100 mV, which leaves Ms1 110 mV from triode at
       ss_hot_rc_high. The replica pfet stays 30 mV from triode there:
       the resistor's high corner lifts vg by 80 mV, more than the window
       between Mt's and Mpr's margins at 1.62 V (design notes, section
       10.17). It is listed in signoff/pending.
     - doc/records/crossings.csv with each bias device's margin at the
       nine corners.
   * - CM-3
     - In the 902 to 928 MHz band the first element shorts the tail.
     - serious
     - Stays open for the sub-GHz mode, which opens the tail branch with a
       switch and corrects the loads for that band. The loads' ratio here
       is set for 2.44 GHz alone.
     - Not covered yet. The sub-GHz rows come with that mode.
   * - CM-4
     - The compensation drifted across the band, 3.7 dB above its figure
       at 2.44 GHz at one band edge.
     - minor
     - The ratio is chosen for the least worst in-phase part over 2.40 to
       2.48 GHz.
     - The ac bench's cm_in_phase_band_db, at every corner.


8 Review of the signed-off landing: the model and the documents
===============================================================

The model, the datasheet and the documents were read against the
specification after the design with coils that can be drawn was signed off.
The findings and the runs that now cover them are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV3-1
     - The model joined the admittance matrices of blocks simulated at the
       whole circuit's operating point, the same linear circuit as the
       whole, so row model_agreement could not fail and no equation of the
       technique appeared in it.
     - serious
     - The model computes its figures from the equations (L-section,
       half circuits, Z21odd and Zcp, the 2gm/G_tail bound, the noise
       factor per source) in one nodal solution of named stamps, with each
       transistor's admittances from an AC run of its own copy, each
       passive part run alone and the wiring capacitance read from the
       extracted netlist. It agrees with the transistors within 0.022 dB,
       not by construction: the first cut missed by 29 dB at tt until
       three device terms were put in (design notes, section 8).
     - Rows model_agreement and model_cmrr at every corner, the L_tail slip
       (1.64 dB), ``make model`` (doc/records/model.csv) and the tests on
       known networks (a pair's differential and common-mode gains, a tail
       at 1/Zcp, a matched termination's noise factor of 2, an attenuator
       joined to a line).
   * - RV3-2
     - Figures in the review and the notes were stale (L_in 9.5 nH, the
       tail at 0.60 V and 30 mS, ripple -38.0 dB, L_drn 30 nH), and the
       datasheet named no run.
     - serious
     - The stale figures are corrected from ``signoff run
       signoff/wesplit.toml`` (commit 2e52369939b7) and the records, which
       name their command, commit and date. The crossings record was
       regenerated on the final design.
     - The datasheet's stamp above each generated table and its test.
   * - RV3-3
     - The datasheet was prose in Python strings, its views were asserted,
       and its area rested on rules of thumb.
     - serious
     - doc/datasheet.md is written by hand, and only its tables are filled
       by ``make datasheet``, each naming its run and reading each figure's
       view from the run. The core's area is the drawn core's, and the
       coils and MIM outside it are an estimate labelled as one, from the
       kit spiral's drawn size scaled by value and the MIM plates counted
       from the netlists.
     - tests/test_datasheet.py, which compares every generated table with
       the run or record that it names.
   * - RV3-12
     - The review said that stage 1 alone met the CMRR row, which held only
       at tt. The model had no tests on known networks. The bench printed
       imbalance as magnitudes only, so the swapped case showed only in the
       per-point functions.
     - minor
     - The review's text is corrected (DR-5). The known-network tests are
       those of RV3-1. The ac bench also prints amp_imbalance_signed_db and
       phase_imbalance_signed_deg, the signed value where the magnitude is
       worst.
     - tests/test_measure.py, with the swapped order read through the
       bench's reader as -1 dB and -5 degrees.

9 Findings on the low-gain mode
===============================

The findings of the plan's review that the low-gain mode answers, and the
rows that now cover them, are listed in the table below. The rows are the
project's own, in ``signoff run signoff/wesplit.toml``, and the design is
described in the design notes, sections 6.3 and 6.4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR-1
     - No step in the pair or at the gate reaches 0 dBm, because the
       L-section puts about 1 V peak on g_p.
     - serious
     - A switched T pad of about 16 dB at the 50 ohm side, ahead of L_in,
       matched at both ends and bypassed in high gain. The pair, both tuned
       common nodes and the bias are the same in both modes.
     - Rows ip1db_low (tt), s11_low and tone_cmrr_low (0 dBm in low gain,
       every corner), with bypass_off_low and bypass_junction_low on the
       off bypass over the same swing, and cmrr_low and phase_low over 20
       samples at every corner.
   * - PR-2
     - A step of more than 17.5 dB and a 25 dB noise figure cannot both
       hold, and the bypass switch sits in the high-gain path.
     - serious
     - The step is held at 15 to 17.5 dB, and the bypass is 600 um, 1.77 ohm
       between its terminals at ss_hot, with its off capacitance taken into
       the retuned match.
     - Rows gain_step and gain_step_coil_tolerance (every one of 20 samples
       at every corner, with the coils' capacitance 10% low and high),
       nf_low at every corner, bypass_ron at ss_hot, and the locked
       noise_figure row in high gain with the switches in place. The
       planted pad slip (tests/faults/pad_shunt_decimal_slip.patch) is
       caught by gain_step.
   * - RV3-7
     - The balun compresses at -13.86 dBm, below the -10 dBm that a
       Bluetooth LE receiver must take.
     - serious for the product
     - The low-gain mode, selected by the gain_low pin.
     - Rows ip1db_low and tone_cmrr_low, and gain_settle for the change
       between the modes in either direction at every corner.
   * - CR-4
     - The noise row left no room for a 4 ohm bypass switch.
     - serious
     - The bypass's budget is 2 ohm at ss_hot. The noise figure was checked
       with a 530 um switch in place before the pad was designed, and the
       match was retuned with R_term raised to 1.10 kohm, L_in of 7.2 nH
       and C_sh of 12.5 by 12.5 um, because the switch's junction capacitance
       took the noise margin (design notes, section 10.19).
     - Row bypass_ron at ss_hot, and the locked noise_figure and s11 rows at
       every corner with the switches in place.

