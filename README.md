# wesplit

wesplit is an active balun for the 2.44 GHz receiver of a Bluetooth Low Energy microcontroller on SKY130. It takes the single-ended 50 ohm antenna-side signal and drives the balanced RF port of a double-balanced mixer, with common-mode rejection held above 30 dB against supply ripple from the CPU and radio logic.

Balance comes from even-mode transmission cancellation. Each differential pair's common node is given the impedance Zcp = -Z21odd/2 at 2.44 GHz rather than the highest impedance available (Viallon et al., *An Original SiGe Active Differential Output Power Splitter for Millimetre-wave Applications*, sections II and III.B).

## 1 Design

The input network steps 50 ohm up to a 1.10 kohm gate termination through a series coil. Ahead of the coil, at the 50 ohm side, a switched T pad of about 16 dB gives a low-gain mode for inputs up to 0 dBm, selected by the gain_low pin; in high gain a 600 um nfet bypasses it. A common-source pair, driven on one gate, sets the gain and converts the signal. Its tail is tuned by two spirals in series with a MIM DC block and a small MIM trim, and its loads are unequal, RL1 at d_n 6.2% below RL2, because the driven device carries more signal current than the other when the tail has conductance. A source-follower pair with a shared drain node drives the mixer through coupling capacitors, and the coil that feeds that node, with C_drn, tunes it as the second element. Every coil is at most 9.9 nH, the largest spiral of the kit, and carries a spiral's parasitics. A mirror from a 20 uA reference biases everything, and the enable pin switches it.

```
                     L_in (coil)
                  +--^^^^^^^--+
                  | rf_x      | g_p    r_gate
 rf_in --->+------+-------+   +------/\/\---+-->+-------------------------+--> out_p
           | wesplit_input|                     | wesplit_core            |
 gain_low->| pad, bypass, |----------/\/\------>| stage 1: M1 M2, RL,     |--> out_n
           | Cin, R_term  |   g_n    r_gate     |   Mt, C_blk             |
           +--------------+                     |                         |
                 ^ vg                           | stage 2: Mf1 Mf2, Ms1   |
                 |                              |   Ms2, C_drn, Cc1 Cc2   |
 iref, en --->+--------------+                  +----+--------------+-----+
              | wesplit_bias |--> vb_tail,           | tail_x       | dnode
              +--------------+    vb_fol, vg    L_tail to vss    L_drn and RC filter to vdd
```

The blocks are hand-written SPICE subcircuits in spice/. The drawn core, wesplit_core, holds both stages (wesplit_stage1 and wesplit_stage2), the common-node capacitors and their sinks. The top level wesplit.spice holds the core, the input network, the bias, the coils (L_in, L_drn and the two spirals of the tail's element, lumped, each at most 9.9 nH, each with the winding and substrate parasitics of the kit's spirals and a terminal Q of 10 at 2.44 GHz, or less where the kit's own series resistance sets it; spice/wesplit_coil.spice gives the rule), the two supply filters and the computed gate resistance of the pair. It groups them into three subcircuits, the input network with L_in (wesplit_match), the core with its gate resistors, the tail's spirals, L_drn and the supply filters (wesplit_amp), and the bias, which are the blocks that the two-port model simulates apart. The specification asks for no logic. The enable pin drives transistor switches inside wesplit_bias, so the project has no RTL, no reset test and no OpenROAD flow.

The core is drawn by layout/wesplit_core.py, a klayout.db script, and is 109.4 by 75.2 um (8229 um2, wesplit_core.area_um2 from `signoff run signoff/wesplit_core.toml`). The pair is a common-centroid row of 4 um fingers contacted at both ends, the loads are interleaved with dummies, and the followers, sinks and coupling capacitors are mirrored about the pair's axis, on which Mt, C_blk, the tail trim C_tune and C_drn sit. Every row of the specification is simulated with the core's extracted netlist. The sign-off's DRC does not see the npc around poly contacts outside the standard cells (Magic reads no npc from a GDS), so tests/test_layout_rules.py holds every poly contact of the drawing inside npc by the kit's 0.1 um (rule licon.15). doc/layout.png (made by layout/plot.py) shows the drawing, and doc/design_notes.rst records the design, its failures and the retuning on the extracted core.

The pins are listed in the table below.

| Pin   | Direction | Description                                          |
|-------|-----------|------------------------------------------------------|
| rf_in | input     | 50 ohm single-ended RF input, DC-blocked inside      |
| out_p | output    | In-phase output, AC-coupled to the mixer's gate      |
| out_n | output    | Anti-phase output, AC-coupled to the mixer's gate    |
| en    | input     | Enable, CMOS level, high is on                       |
| gain_low | input  | Low-gain mode, CMOS level, high is low gain          |
| iref  | input     | 20 uA bias current, shunted to vss while en is low   |
| vdd   | supply    | 1.62 to 1.98 V, 1.8 V nominal                        |
| vss   | ground    |                                                      |

## 2 Results

The table below gives the worst corner of each row, from tt, ss_cold, ss_hot, ff_cold and ff_hot, with the worst of the 20 fixed-seed mismatch samples where a row is held over them. Each bench loads the balun with a transistor copy of the mixer's input pair at its bias. The extracted column comes from `signoff run signoff/wesplit.toml` (commit 7df57590b480, 2026-12-23), whose decks hold the core's extracted netlist and the schematics of the input network, bias and coils. The run's own table labels its rows "on the schematic" because those blocks have no layout, and its note names them. The model column comes from the model bench of the same run (section 2.2), with the extracted core, at each corner without mismatch.

| Row                                               | Extracted core                | Model (nominal)      | Limit            |
|---------------------------------------------------|-------------------------------|----------------------|------------------|
| Gain, differential out over port voltage          | 15.59 dB (ss_cold)            | 15.59 dB (ss_cold)   | at least 6 dB    |
| Phase imbalance, 2.40 to 2.48 GHz, 20 samples     | 1.96 deg (ff_hot)             | 1.77 deg (ff_hot)    | at most 2.5 deg  |
| CMRR at 2.44 GHz, 20 samples                      | 36.76 dB (ff_hot)             | 37.77 dB (ff_hot)    | at least 30 dB   |
| CMRR at tt (stretch)                              | 60.24 dB                      | 60.26 dB             | at least 40 dB   |
| Whole circuit from enable, CMRR (transient)       | 37.78 dB (ff_hot)             |                      | at least 30 dB   |
| Input S11, 2.40 to 2.48 GHz                       | -10.70 dB (ss_hot)            | -10.67 dB (ss_hot)   | at most -8 dB    |
| Noise figure at 2.44 GHz                          | 7.46 dB (ss_hot)              | 7.34 dB (ss_hot)     | at most 8 dB     |
| Supply current (tt)                               | 9.00 mA                       |                      | at most 11 mA    |
| Supply ripple to output, 100 MHz, 20 samples (tt) | -47.36 dB                     | -55.81 dB            | at most -30 dB   |
| Supply ripple to output, 2.44 GHz, 20 samples (tt) | -40.23 dB                    | -40.47 dB            | at most -30 dB   |
| Step response, late over early ringing            | 0.0140 (ss_hot)               |                      | at most 0.1      |
| Input 1 dB compression (tt, stretch)              | -13.34 dBm                    |                      | at least -15 dBm |
| Odd-mode K, least over 0.1 to 10 GHz              |                               | 77.9 (ff_cold)       | at least 1       |
| Odd-mode \|delta\|, largest over 0.1 to 10 GHz    |                               | 0.910 (ff_cold)      | at most 1        |
| Even-mode K, least over 0.1 to 10 GHz             |                               | 103.2 (ff_cold)      | at least 1       |
| Even-mode \|delta\|, largest over 0.1 to 10 GHz   |                               | 0.911 (ff_cold)      | at most 1        |
| Model CMRR less the transistors', magnitude       |                               | 0.022 dB (tt)        | at most 3 dB     |
| Core area                                         | 8229 um2                      |                      |                  |

The project holds rows of its own beside the specification's, in signoff/wesplit.toml. Those of the high-gain mode are listed in the table below, from the same run, and those of the low-gain mode in section 2.1.

| Row                                                          | Extracted core      | Limit          |
|--------------------------------------------------------------|---------------------|----------------|
| Supply ripple, 100 MHz, 20 samples at every corner           | -44.93 dB (ss_hot)  | at most -30 dB |
| Supply ripple, 2.44 GHz, 20 samples at every corner          | -38.99 dB (ff_hot)  | at most -30 dB |
| Worst supply ripple, 0.1 to 3 GHz, 20 samples at every corner | -38.68 dB (ff_hot) | at most -30 dB |
| CMRR with every coil's winding capacitance 10% low and high, 20 samples at every corner | 35.88 dB (ff_hot, c_wind 0.9) | at least 30 dB |
| Phase imbalance, 2.40 to 2.48 GHz, coils' capacitance 10% low and high, 20 samples at every corner | 2.13 deg (ff_hot, c_wind 0.9) | at most 2.5 deg |
| CMRR, mean less three sigma of 20 samples at every corner   | 35.97 dB (ff_hot)   | at least 30 dB |

### 2.1 Low-gain mode

With gain_low high, a T pad of about 16 dB is switched in ahead of L_in, and the bypass nfet that carries the signal in high gain is off. The pair, its tuned common nodes and the bias are the same in both modes, so balance holds in low gain as it does in high gain. The rows of the low-gain mode are the project's own, in signoff/wesplit.toml, and are listed in the table below from the same run. The gain step is the high-gain gain less the low-gain gain at 2.44 GHz, both as the differential output over the port voltage. The mode-change time is the time from a gain_low edge, driven through 1 kohm with a 100 ps edge, until the differential output stays within 1 dB of its final amplitude, the worse of the two directions.

| Row                                                                 | Extracted core                      | Limit                  |
|---------------------------------------------------------------------|-------------------------------------|------------------------|
| Gain step, 20 samples at every corner                               | 15.74 to 16.79 dB                   | 15 to 17.5 dB          |
| Gain step, coils' capacitance 10% low and high, 20 samples          | 15.10 (ss_cold) to 17.48 dB (tt)    | 15 to 17.5 dB          |
| Input 1 dB compression, low gain (tt)                               | 2.66 dBm                            | at least 0 dBm         |
| Whole circuit at 0 dBm, low gain, tone CMRR (transient)             | 36.30 dB (ff_hot)                   | at least 30 dB         |
| Off bypass at 0 dBm: channel above its gate                         | 1400 mV (ss_cold)                   | at least 0 mV          |
| Off bypass at 0 dBm: channel above vss                              | 1298 mV (ss_cold)                   | at least 0 mV          |
| Mode change, either direction                                       | 0.230 us (ss_cold, into high gain)  | at most 0.5 us         |
| CMRR at 2.44 GHz, low gain, 20 samples                              | 36.76 dB (ff_hot)                   | at least 30 dB         |
| Phase imbalance, low gain, 20 samples                               | 1.96 deg (ff_hot)                   | at most 2.5 deg        |
| Input S11, low gain, 2.40 to 2.48 GHz                               | -15.75 dB (ss_hot)                  | at most -8 dB          |
| Noise figure, low gain                                              | 21.93 dB (ss_hot)                   | at most 25 dB          |
| Supply current, low gain (tt)                                       | 9.00 mA                             | at most 11 mA          |
| Bypass switch on-resistance, between its terminals (ss_hot)         | 1.77 ohm                            | at most 2 ohm          |

The step over the coils' tolerance uses nearly all of its window (0.10 dB left at the bottom and 0.02 dB at the top, same run), because the high-gain mode's port voltage moves by 0.7 dB each way with the coils' winding capacitance while the pad's does not (`signoff sim signoff/wesplit.toml gainstep --samples 0 --at c_wind=0.9,1,1.1`). The bypass costs the high-gain mode its noise and match margins: the noise figure at ss_hot rose from 6.92 to 7.46 dB and the worst S11 from -12.64 to -10.70 dB (`signoff run signoff/wesplit.toml` at commits c96564e72ba4 and 7df57590b480), after R_term was raised to 1.10 kohm and the L-section retuned (doc/design_notes.rst, sections 6.3 and 6.4).

The specification takes the ripple rows on the schematic. Here they are signed off on the extracted core, like every other row. The model's ripple figures are nominal, without the loads' mismatch that sets the rows. The drawn core alone is also held to the specification's main figure by signoff/wesplit_core.toml (row core_cmrr, least 37.77 dB at ff_hot in `signoff run signoff/wesplit_core.toml`, commit 7df57590b480), which adds DRC, LVS and extraction. The schematic view (`--schematic`, no wiring) is not signed off: nominal, it gives a CMRR of 30.8 to 48.0 dB and 3.57 degrees of phase imbalance at ff_hot (`signoff sim signoff/wesplit.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --schematic`), because the loads' ratio and the coils are set for the drawn core.

The coils that can be drawn cost rejection against the landed design, whose coils were larger than the kit's largest spiral: the worst CMRR over mismatch fell from 34.57 to 31.22 dB (`signoff run signoff/wesplit.toml` on each design). The residual was in phase with the output, set by the tail's conductance. RL1 made 6.2% lower than RL2 cancels it, and the tail's element as two spirals of 6.05 nH holds the quadrature part over the coils' tolerance: the worst CMRR over 20 samples is now 36.76 dB (`signoff run signoff/wesplit.toml`, commit 7df57590b480), and over 100 samples 36.76 dB at the five corners and 35.88 dB with the coils' capacitance 10% off (`make mismatch SAMPLES=100`, doc/records/mismatch.csv), against 30.04 dB before the compensation (doc/design_notes.rst, section 2). The gain switches leave balance as it was: the pair and its common nodes see the same circuit in both modes, and the low-gain rows give the same CMRR and phase imbalance. The stretch row of 40 dB at tt is met at 60.24 dB (same run).

The range crossings (`make crossings`, nominal) run every step at the five corners and at the four ends of the passives against the transistors, and are recorded in doc/records/crossings.csv with every bias device's margin from triode. Every crossing meets every limit but one: S11 is -7.62 dB at ss_hot with L_in 5% low, against -8 dB, because the gain switches' capacitance narrowed the match (doc/design_notes.rst, section 6.3). The least CMRR is 34.69 dB, the largest phase imbalance 2.41 degrees and the largest noise figure 7.98 dB (ss_hot, every coil's Q at 7.5). One bias device falls short of the 100 mV that each is held to: the gate bias's replica pfet is 30 mV from triode with ss devices at 85 C and the passives high, where the resistors' high corner lifts the gate bias (section 10.17). Both stand in signoff/pending.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row with its least, typical and greatest value over the corners, the wideband and two-tone records, the area, and points to signoff/pending for the open items. It is written by `make datasheet`. The records under doc/records/ are made outside continuous integration with the extracted core. `make wideband` sweeps every corner from 0.5 to 6.3 GHz in high gain, and `make twotone` gives the input third-order intercept with tones at 2.43 and 2.45 GHz: in high gain -3.73 dBm at tt, -4.02 dBm at ss_cold and -3.87 dBm at ff_hot, and in low gain 12.49 dBm at tt (doc/records/iip3.csv). `make compression` records the gain against input power in both modes at tt, with 1 dB points of -13.34 dBm in high gain and 2.66 dBm in low gain (doc/records/compression.csv and doc/compression.png).

### 2.2 The equation model

wesplit/model.py is the model bench. It predicts gain, CMRR, stage 1's share of it (stage1_cmrr_db), amplitude and phase imbalance over the band, S11, the two ripple figures and the noise figure from the design's equations (wesplit/equations.py), with parameters from block simulations at the corner (wesplit/parameters.py): each transistor's admittances from an AC run of a copy held at its operating point, each passive part run alone, and the drawn core's wiring capacitance read net by net from the extracted netlist. It prints the needed and presented Zcp of both common nodes beside CMRR. The stability rows take the odd- and even-mode two-ports from the blocks' simulated multi-ports, joined by scikit-rf. The same run simulates the whole circuit, and row model_agreement holds the two CMRRs within 3 dB; they differ by 0.022 dB at most (tt) in `make model`, and the planted slip of the tail spirals moves both to 1.64 dB at tt (the patch applied to a copy, `signoff sim signoff/wesplit.toml model --corner tt`). The model includes the gain switches and the pad, and predicts the low-gain gain, S11 and noise figure and the gain step; at tt it gives a step of 16.60 dB and a low-gain noise figure of 21.19 dB against the transistors' 16.59 and 21.20 dB (`make model`, doc/records/model.csv). `make model` prints every figure beside the transistors' at tt and writes the five corners to doc/records/model.csv. doc/design_notes.rst, section 8, gives the equations, the terms that the first cut missed and the model's figures at every corner.

## 3 Use

`make typical` draws the core if it is not drawn yet, runs the balun at 1.8 V and 27 C, and prints gain, phase and amplitude imbalance, CMRR, S11, noise figure and supply current, each once in its unit. It exits non-zero when a bench fails or a row misses its limit at tt. Every target that simulates runs in bash with pipefail, keeps its runs under build/sim, and takes `JOBS=N` for the cores that signoff sim may use. `make check` runs the tests, draws the core and runs the sign-off of both configurations, and is what continuous integration runs (through .ci/run).

```
make typical
make check
```

The other targets are listed in the table below.

| Target                           | What it does                                                                 |
|----------------------------------|------------------------------------------------------------------------------|
| `make corners VDD=1.62 TEMP=-40` | the ac, sp, noise and current benches at that supply and temperature over the five process corners, in high gain |
| `make mismatch`                  | the ripple bench over 20 samples at tt, and the ac bench over 20 samples at every corner |
| `make mismatch SAMPLES=100`      | the worst CMRR and phase imbalance of 100 samples at the five corners, at ss_cold with c_wind 1.1 and at ff_hot with c_wind 0.9, written to doc/records/mismatch.csv |
| `make tuning`                    | the common-node admittances against -Z21odd/2 (schematic)                     |
| `make layout extract`            | draws the core, extracts it, runs DRC and LVS, and prints the ac figures at tt for the extracted core beside the schematic's |
| `make crossings`                 | the benches at the crossings of the specification's ranges, with every coil 5% low and high, every coil's winding capacitance 20% low and high, and every coil's Q at 7.5, each at the five corners and the four passive crossings, with every bias device's margin from triode, written to doc/records/crossings.csv |
| `make model`                     | the model bench at the five corners, printed beside the whole circuit's figures at tt and written to doc/records/model.csv |
| `make wideband`                  | gain, CMRR, imbalance, S11 and noise figure from 0.5 to 6.3 GHz at the five corners, written to doc/records/wideband.csv and .png |
| `make twotone`                   | IIP3 in high gain at tt, ss_cold and ff_hot and in low gain at tt from a two-tone transient, written to doc/records/twotone.csv, iip3.csv and twotone.png |
| `make compression`               | the gain against input power at tt in both modes with each mode's 1 dB point, written to doc/records/compression.csv and doc/compression.png |
| `make datasheet`                 | doc/datasheet.md from the records and the last sign-off run, which it starts if there is none (`DATASHEET_RUN=1` always starts one) |

The records are made outside continuous integration, with the extracted core, and each CSV names its command, view and date.

The first command on a fresh machine makes a Python virtual environment in .venv with numpy, scipy, scikit-rf, matplotlib, pytest and klayout from PyPI. ngspice 45, Magic, netgen and the SKY130 kit under $PDK_ROOT must be installed.

## 4 Sign-off

The project needs the `signoff` command, which judges every row of the specification on the project's benches at the five corners of process, supply and temperature, with fixed-seed mismatch where matching matters. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason and best figure. Both configurations end in SIGNOFF PASS: every binding row of the specification and every row of the project's own is met at every corner, and every part that the specification asks for is built. signoff/pending, which continuous integration prints, lists what is still short of its aim at the range crossings (`make crossings`): the gate bias's replica pfet, 30 mV from triode at the crossing of ss devices at 85 C with the passives high, against the 100 mV that every bias device is held to, and S11 of -7.62 dB at ss_hot with L_in 5% low, against -8 dB, which the gain switches' capacitance cost.

The locked limits are signoff/wesplit.limits.toml and signoff/wesplit_core.limits.toml. signoff/wesplit.toml names the blocks and benches, and gives the core its layout, so that its rows run on the extracted core. signoff/wesplit_core.toml holds the drawn core alone, for DRC, LVS and its own row. The benches are plain ngspice decks in benches/, and wesplit/measure.py turns the files that they write into figures. The model bench is a command, wesplit/model.py, that runs its own decks through the sign-off's header and netlist. Four planted faults, patches in tests/faults/ that the sign-off applies to a copy, check that a slip is caught: R_term's length typed 1.85 um for 18.5 um (caught by row noise_figure), each tail spiral typed 0.605 nH for 6.05 nH (caught by row model_cmrr), the pad's shunt resistor typed 63 um long for 6.3 um (caught by row gain_step), and the coupling capacitors' via3 left out of the drawing (caught by LVS). A fault inside the drawn core's SPICE would move no figure, because every run simulates its extracted netlist, so the circuit faults lie outside it.
