# wesplit

Active balun for a 2.44 GHz Bluetooth Low Energy receiver on SKY130

The text of this datasheet is written by hand. Its tables of figures are filled in by `make datasheet` (wesplit/datasheet.py), each from the run that the line above it names, and must not be edited by hand.

## 1 Description

wesplit takes the single-ended 50 ohm antenna-side signal of a Bluetooth Low Energy receiver and drives the balanced RF port of a double-balanced mixer. Its main figure is the common-mode rejection at 2.44 GHz, which is held against supply ripple from the CPU and radio logic.

Balance comes from even-mode transmission cancellation. Each differential pair's common node is given the impedance Zcp = -Z21odd/2 at 2.44 GHz rather than the highest impedance available (Viallon et al., *An Original SiGe Active Differential Output Power Splitter for Millimetre-wave Applications*, sections II and III.B).

The input network steps 50 ohm up to a poly gate termination through a series coil, L_in. Ahead of the coil, at the 50 ohm side, a T pad of about 16 dB is switched in by the gain_low pin for inputs up to 0 dBm, and in high gain a series nfet bypasses it. The pair, its tuned common nodes and the bias are the same in both modes. A common-source pair, driven on one gate, sets the gain and converts the signal. Its tail is tuned by two spirals in series with a MIM DC block, and its loads are made slightly unequal to cancel the residual that the tail's conductance leaves in phase with the output. A source-follower pair with a shared drain node drives the mixer through coupling capacitors, and the coil that feeds that node, L_drn, tunes it with a MIM capacitor. A mirror from a 20 uA reference biases every stage, and the enable pin switches it. The IP has no trim and no logic beyond the two inverters that drive the gain switches.

The blocks and the nets between them are shown below. The drawn core, wesplit_core, holds both stages, the common-node capacitors and their sinks. The coils, the input network, the bias and the supply filters lie outside it.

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

## 2 Pins

The pins of the top level, wesplit in spice/wesplit.spice, are listed in the table below.

| Pin   | Direction | Description                                        |
|-------|-----------|----------------------------------------------------|
| rf_in | input     | 50 ohm single-ended RF input, DC-blocked inside    |
| out_p | output    | In-phase output, AC-coupled to the mixer's gate    |
| out_n | output    | Anti-phase output, AC-coupled to the mixer's gate  |
| en    | input     | Enable, CMOS level, high is on                     |
| gain_low | input  | Low-gain mode, CMOS level, high is low gain        |
| iref  | input     | 20 uA bias current, shunted to vss while en is low |
| vdd   | supply    | 1.62 to 1.98 V, 1.8 V nominal                      |
| vss   | ground    |                                                    |

## 3 Operating conditions

The balun is specified over the conditions in the table below.

| Parameter                 | Least | Typical | Greatest | Unit |
|---------------------------|-------|---------|----------|------|
| Supply voltage (vdd)      | 1.62  | 1.8     | 1.98     | V    |
| Temperature               | -40   | 27      | 85       | C    |
| Reference current (iref)  |       | 20      |          | uA   |
| Source impedance at rf_in |       | 50      |          | ohm  |
| Band                      | 2.40  | 2.44    | 2.48     | GHz  |

The rows of section 4 are held at the corners of process, supply and temperature in the table below. The resistor and capacitor corners of the kit move with them.

| Corner  | Process | vdd (V) | Temperature (C) | Resistors | Capacitors |
|---------|---------|---------|-----------------|-----------|------------|
| tt      | tt      | 1.8     | 27              | nominal   | nominal    |
| ss_cold | ss      | 1.62    | -40             | high      | high       |
| ss_hot  | ss      | 1.62    | 85              | low       | low        |
| ff_cold | ff      | 1.98    | -40             | high      | high       |
| ff_hot  | ff      | 1.98    | 85              | low       | low        |

Every figure is taken with the outputs loaded by a transistor copy of the mixer's input pair at its bias (benches/mixer_load.spice). The copy is two nfet_01v8 devices of 24 by 0.15 um in 12 fingers that share a 3 mA tail sink, with their gates biased from a replica.

## 4 Electrical characteristics

### 4.1 Whole balun

The table below holds one row for each limit of the specification and each of the project's own rows, from the sign-off run of the whole balun.

<!-- table: characteristics -->

Generated by `make datasheet` from `signoff run signoff/wesplit.toml` (build/signoff/wesplit), commit c96564e72ba4, report written 2026-12-23 18:55 UTC, SIGNOFF PASS.

| Row                  | Parameter                                                                                                                                               | Held at                                   | Least     | Typical  | Greatest | Worst    | Where                        | Limit        | Unit | Status        | View                                                                                 |
|----------------------|---------------------------------------------------------------------------------------------------------------------------------------------------------|-------------------------------------------|-----------|----------|----------|----------|------------------------------|--------------|------|---------------|--------------------------------------------------------------------------------------|
| gain                 | Differential output over input-port voltage at 2.44 GHz                                                                                                 | 5 corners                                 | 13.88     | 16.74    | 19.47    | 13.88    | ss_hot                       | at least 6   | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| phase_imbalance      | Phase imbalance, largest magnitude over 2.40 to 2.48 GHz, worst of 20 mismatch samples at each corner                                                   | 5 corners, 20 samples                     | 0.3357    |          | 1.857    | 1.857    | ff_hot sample 11             | at most 2.5  | deg  | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| cmrr                 | Common-mode rejection at 2.44 GHz, worst of 20 mismatch samples at each corner                                                                          | 5 corners, 20 samples                     | 37.31     |          | 64.98    | 37.31    | ff_hot sample 9              | at least 30  | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| cmrr_typical         | Common-mode rejection at 2.44 GHz, typical (stretch)                                                                                                    | tt                                        | 60.29     | 60.29    | 60.29    | 60.29    | tt                           | at least 40  | dB   | met (stretch) | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| ripple_100m          | Differential output over a 10 mV supply ripple at 100 MHz, worst of 20 samples                                                                          | tt, 20 samples                            | -43.55    |          | -39.94   | -39.94   | tt sample 8                  | at most -30  | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| ripple_2g44          | Differential output over a 10 mV supply ripple at 2.44 GHz, worst of 20 samples                                                                         | tt, 20 samples                            | -40.91    |          | -40.32   | -40.32   | tt sample 20                 | at most -30  | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| s11                  | Input S11, worst over 2.40 to 2.48 GHz                                                                                                                  | 5 corners                                 | -15.46    | -15.46   | -12.64   | -12.64   | ss_hot                       | at most -8   | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| noise_figure         | Noise figure at 2.44 GHz, from .noise                                                                                                                   | 5 corners                                 | 3.868     | 5.387    | 6.923    | 6.923    | ss_hot                       | at most 8    | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| supply_current       | Supply current, enabled, from a transient                                                                                                               | tt                                        | 9.002     | 9.002    | 9.002    | 9.002    | tt                           | at most 11   | mA   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| input_p1db           | Input 1 dB compression point (stretch)                                                                                                                  | tt                                        | -13.86    | -13.86   | -13.86   | -13.86   | tt                           | at least -15 | dBm  | met (stretch) | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| function_typical     | Whole circuit from enable: common-mode rejection of a 2.44 GHz tone, typical                                                                            | tt                                        | 61.46     | 61.46    | 61.46    | 61.46    | tt                           | at least 30  | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| function             | Whole circuit from enable: common-mode rejection of a 2.44 GHz tone                                                                                     | 5 corners                                 | 37.79     | 61.46    | 61.46    | 37.79    | ff_hot                       | at least 30  | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| stability_odd_k      | Odd-mode two-port Rollett factor, least over 0.1 to 10 GHz                                                                                              | 5 corners                                 | 69.37     | 89.32    | 116.2    | 69.37    | ff_cold                      | at least 1   |      | met           | model of extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| stability_odd_delta  | Odd-mode two-port \|delta\|, largest over 0.1 to 10 GHz                                                                                                 | 5 corners                                 | 0.9194    | 0.9221   | 0.9254   | 0.9254   | ff_hot                       | at most 1    |      | met           | model of extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| stability_even_k     | Even-mode two-port Rollett factor, least over 0.1 to 10 GHz                                                                                             | 5 corners                                 | 100.7     | 137.5    | 229.7    | 100.7    | ff_cold                      | at least 1   |      | met           | model of extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| stability_even_delta | Even-mode two-port \|delta\|, largest over 0.1 to 10 GHz                                                                                                | 5 corners                                 | 0.9210    | 0.9245   | 0.9293   | 0.9293   | ff_hot                       | at most 1    |      | met           | model of extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| step_decay           | Step response, late over early peak-to-peak of the differential output                                                                                  | 5 corners                                 | 0.005719  | 0.006464 | 0.007484 | 0.007484 | ss_hot                       | at most 0.1  |      | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| model_agreement      | Model CMRR at 2.44 GHz less transistor CMRR, magnitude                                                                                                  | 5 corners                                 | 2.978e-04 | 0.02180  | 0.02180  | 0.02180  | tt                           | at most 3    | dB   | met           | model of extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| model_cmrr           | Common-mode rejection at 2.44 GHz predicted by the model                                                                                                | 5 corners                                 | 37.79     | 60.31    | 60.31    | 37.79    | ff_hot                       | at least 30  | dB   | met           | model of extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| ripple_100m_corners  | Ripple at 100 MHz, worst of 20 samples at each corner, the project's own row beside the specification's ripple_100m at tt                               | 5 corners, 20 samples                     | -44.42    |          | -38.57   | -38.57   | ss_hot sample 8              | at most -30  | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| ripple_2g44_corners  | Ripple at 2.44 GHz, worst of 20 samples at each corner, the project's own row beside the specification's ripple_2g44 at tt                              | 5 corners, 20 samples                     | -42.18    |          | -39.21   | -39.21   | ff_hot sample 20             | at most -30  | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| ripple_peak_corners  | Worst ripple over 0.1 to 3 GHz, worst of 20 samples at each corner, the project's own row                                                               | 5 corners, 20 samples                     | -41.93    |          | -38.57   | -38.57   | ss_hot sample 8              | at most -30  | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| cmrr_coil_tolerance  | Common-mode rejection at 2.44 GHz with every coil's winding capacitance 10% low and high, worst of 20 samples at each corner, the project's own row     | 5 corners, 20 samples, c_wind 0.9 and 1.1 | 36.37     |          | 66.70    | 36.37    | ff_hot c_wind=0.9 sample 9   | at least 30  | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| phase_coil_tolerance | Phase imbalance over 2.40 to 2.48 GHz with every coil's winding capacitance 10% low and high, worst of 20 samples at each corner, the project's own row | 5 corners, 20 samples, c_wind 0.9 and 1.1 | 0.3627    |          | 2.026    | 2.026    | ff_hot c_wind=0.9 sample 11  | at most 2.5  | deg  | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| cmrr_3sigma          | Common-mode rejection at 2.44 GHz, mean less three sigma over 20 samples at each corner, the project's own row                                          | 5 corners, 20 samples                     | 36.74     |          | 71.02    | 36.74    | ff_hot, 3sigma of 20 samples | at least 30  | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |

<!-- end table -->

Least and Greatest are taken over every value of the row in the run, mismatch samples included, and Typical is the nominal value at tt where the run has one. Worst is the figure that the run judged against the limit, at the corner or sample given under Where. A row held over mismatch samples has no nominal run, so it has no typical value. A stretch row is printed and gates nothing.

The View column names the netlist of each block as the run records it. The run's own table labels every row of this configuration "on the schematic" because wesplit_input, wesplit_bias and wesplit_coil have no layout, while the drawn core is simulated from its extracted netlist. The rows marked model come from the two-port model bench, which simulates the blocks apart and joins them.

The items that are not closed yet stand in signoff/pending with their reasons and best figures.

### 4.2 Low-gain mode

With gain_low high the pad is switched in. The table below holds the low-gain rows of the project and the rows that judge the change between the modes, from the same run as section 4.1. The gain step is the high-gain gain less the low-gain gain at 2.44 GHz, with both taken as the differential output over the input-port voltage. gain_settle is the time from a gain_low edge, driven through 1 kohm with a 100 ps edge, until the differential output stays within 1 dB of its final amplitude, the worse of the two directions. The change into high gain is the slower, because the bypass turns on only as its channel's bias falls from vdd through 3.3 kohm.

<!-- table: low_gain -->
<!-- end table -->

The off bypass is held with its channel at least 1.3 V above vss and above its gate over the swing of a 0 dBm input (rows bypass_junction_low and bypass_off_low), so no off switch turns on and no junction is forward-biased. The supply current is the same in both modes, because the switches carry no DC current.

### 4.3 Drawn core

The drawn core alone is held to the main figure of the specification by its own run, in the table below, which also checks its DRC and LVS and extracts it.

<!-- table: core -->

Generated by `make datasheet` from `signoff run signoff/wesplit_core.toml` (build/signoff/wesplit_core), commit c96564e72ba4, report written 2026-12-23 18:55 UTC, SIGNOFF PASS.

| Row       | Parameter                                                 | Held at   | Least | Typical | Greatest | Worst | Where  | Limit       | Unit | Status | View                   |
|-----------|-----------------------------------------------------------|-----------|-------|---------|----------|-------|--------|-------------|------|--------|------------------------|
| core_cmrr | Common-mode rejection at 2.44 GHz with the extracted core | 5 corners | 37.79 | 60.29   | 60.29    | 37.79 | ff_hot | at least 30 | dB   | met    | extracted wesplit_core |

<!-- end table -->

### 4.4 Balance over 100 mismatch samples

The sign-off holds balance over 20 samples at each corner. The record in the table below takes 100 samples at the five corners, and at ss_cold and ff_hot with every coil's winding capacitance moved by 10% (`make mismatch SAMPLES=100`).

<!-- table: mismatch -->

Generated by `make datasheet` from doc/records/mismatch.csv, made by `benches/mismatch.py --samples 100 --out build/mismatch -j 4`, commit ac4fbcd71155, 2026-12-23 17:12 UTC, view: ac with mismatch on: Schematic of wesplit_bias, wesplit_input, wesplit_coil, and the extracted layout of wesplit_core.

| case               | corner  | settings   | samples | cmrr_db_nominal | cmrr_db_worst | cmrr_db_worst_sample | cmrr_db_sigma | phase_imbalance_deg_nominal | phase_imbalance_deg_worst | phase_imbalance_deg_worst_sample | phase_imbalance_deg_sigma | misses | failures |
|--------------------|---------|------------|---------|-----------------|---------------|----------------------|---------------|-----------------------------|---------------------------|----------------------------------|---------------------------|--------|----------|
| tt                 | tt      |            | 100     | 60.29           | 44.49         | 75                   | 6.650         | 0.3776                      | 0.5206                    | 84                               | 0.05000                   |        |          |
| ss_cold            | ss_cold |            | 100     | 38.80           | 36.96         | 75                   | 0.5540        | 1.636                       | 1.878                     | 75                               | 0.08660                   |        |          |
| ss_hot             | ss_hot  |            | 100     | 39.89           | 37.40         | 22                   | 0.8880        | 1.338                       | 1.526                     | 75                               | 0.08170                   |        |          |
| ff_cold            | ff_cold |            | 100     | 41.42           | 38.48         | 75                   | 0.9500        | 0.9352                      | 1.078                     | 84                               | 0.06600                   |        |          |
| ff_hot             | ff_hot  |            | 100     | 37.79           | 36.97         | 26                   | 0.3050        | 1.762                       | 1.880                     | 72                               | 0.06020                   |        |          |
| ss_cold_c_wind_1.1 | ss_cold | c_wind=1.1 | 100     | 37.73           | 36.13         | 75                   | 0.4870        | 1.812                       | 2.054                     | 75                               | 0.08680                   |        |          |
| ff_hot_c_wind_0.9  | ff_hot  | c_wind=0.9 | 100     | 36.82           | 36.09         | 26                   | 0.2720        | 1.927                       | 2.047                     | 72                               | 0.06070                   |        |          |

<!-- end table -->

### 4.5 Model against the transistors

The figures that the two-port model predicts at tt are compared with those of the whole transistor circuit in the table below (`make model`).

<!-- table: model -->

Generated by `make datasheet` from doc/records/model.csv, made by `signoff sim signoff/wesplit.toml model --corner C --samples 0, for C in tt ss_cold ss_hot ff_cold ff_hot`, commit c96564e72ba4, 2026-12-23 18:47 UTC, view: equation model from block simulations (extracted core) beside the whole transistor circuit's ac and noise in the same run, nominal.

| figure                   | unit | tt model    | tt transistors | ss_cold model | ss_cold transistors | ss_hot model | ss_hot transistors | ff_cold model | ff_cold transistors | ff_hot model | ff_hot transistors |
|--------------------------|------|-------------|----------------|---------------|---------------------|--------------|--------------------|---------------|---------------------|--------------|--------------------|
| gain_db                  | dB   | 16.74       | 16.74          | 18.57         | 18.57               | 13.88        | 13.88              | 19.47         | 19.47               | 14.20        | 14.20              |
| cmrr_db                  | dB   | 60.31       | 60.29          | 38.80         | 38.80               | 39.89        | 39.89              | 41.42         | 41.42               | 37.79        | 37.79              |
| phase_imbalance_deg      | deg  | 0.3773      | 0.3776         | 1.636         | 1.636               | 1.338        | 1.338              | 0.9354        | 0.9352              | 1.762        | 1.762              |
| amp_imbalance_db         | dB   | 0.01700     | 0.01700        | 0.01080       | 0.01090             | 0.09920      | 0.09930            | 0.1076        | 0.1076              | 0.03590      | 0.03600            |
| stage1_cmrr_db           | dB   | 63.07       | 63.07          | 38.20         | 38.20               | 38.42        | 38.42              | 41.78         | 41.78               | 38.25        | 38.25              |
| s11_db                   | dB   | -15.46      | -15.46         | -14.54        | -14.54              | -12.64       | -12.64             | -13.57        | -13.57              | -13.21       | -13.21             |
| ripple_100m_db           | dB   | -41.60      | -41.60         | -40.85        | -40.85              | -40.41       | -40.41             | -41.49        | -41.49              | -42.00       | -41.99             |
| ripple_2g44_db           | dB   | -40.61      | -40.61         | -41.87        | -41.87              | -40.53       | -40.53             | -40.34        | -40.34              | -39.49       | -39.49             |
| nf_db                    | dB   | 5.386       | 5.388          | 4.290         | 4.293               | 6.921        | 6.923              | 3.866         | 3.868               | 6.455        | 6.456              |
| tail_zcp_need            | ohm  | -108 - j482 |                | -121 - j505   |                     | -144 - j509  |                    | -75 - j470    |                     | -93 - j461   |                    |
| tail_zcp_pres            | ohm  | 175 - j307  |                | 118 - j263    |                     | 133 - j248   |                    | 252 - j368    |                     | 281 - j351   |                    |
| dnode_zcp_need           | ohm  | 49 + j897   |                | 49 + j863     |                     | 65 + j891    |                    | 33 + j884     |                     | 42 + j886    |                    |
| dnode_zcp_pres           | ohm  | 54 - j342   |                | 33 - j269     |                     | 85 - j427    |                    | 36 - j282     |                     | 99 - j458    |                    |
| stage1_bound_db          | dB   | 31.95       |                | 32.28         |                     | 29.38        |                    | 35.33         |                     | 31.88        |                    |
| stage1_symmetric_cmrr_db | dB   | 28.03       |                | 26.34         |                     | 25.00        |                    | 32.17         |                     | 30.34        |                    |
| match_gain_db            | dB   | 2.860       |                | 2.780         |                     | 2.750        |                    | 2.600         |                     | 2.700        |                    |
| stage1_gain_db           | dB   | 8.730       |                | 9.990         |                     | 7.190        |                    | 11.00         |                     | 7.500        |                    |
| stage2_gain_db           | dB   | -1.710      |                | -1.760        |                     | -1.880       |                    | -1.720        |                     | -1.910       |                    |
| k_odd_min                |      | 89.32       |                | 77.66         |                     | 116.2        |                    | 69.37         |                     | 110.0        |                    |
| delta_odd_max            |      | 0.9221      |                | 0.9194        |                     | 0.9242       |                    | 0.9207        |                     | 0.9254       |                    |
| k_even_min               |      | 137.5       |                | 109.6         |                     | 229.7        |                    | 100.7         |                     | 197.5        |                    |
| delta_even_max           |      | 0.9245      |                | 0.9210        |                     | 0.9285       |                    | 0.9220        |                     | 0.9293       |                    |

<!-- end table -->

### 4.6 Linearity

The input third-order intercept is given in the table below, from a two-tone transient with tones at 2.43 and 2.45 GHz (`make twotone`), in high gain at three corners and in low gain at tt.

<!-- table: iip3 -->

Generated by `make datasheet` from doc/records/iip3.csv, made by `make twotone`, no commit named in the record, 2026-12-23 17:56 UTC, view: extracted core (wesplit_core from its layout; schematic of wesplit_bias, wesplit_input, wesplit_coil), nominal (--samples 0), transient.

| corner  | iip3_dbm | oip3_dbm | fit_pin_dbm                 | fundamental_slope | im3_slope | status |
|---------|----------|----------|-----------------------------|-------------------|-----------|--------|
| tt      | -4.183   | 8.561    | -50 -45 -40 -35 -30 -25 -20 | 0.9819            | 3.003     | ok     |
| ss_cold | -5.060   | 8.755    | -50 -45 -40 -35 -30 -25 -20 | 0.9774            | 3.011     | ok     |
| ff_hot  | -3.907   | 7.248    | -50 -45 -40 -35 -30 -25 -20 | 0.9831            | 2.992     | ok     |

<!-- end table -->

## 5 Typical curves

### 5.1 Wideband response

Figure 1 shows gain, CMRR, phase imbalance, S11 and noise figure in high gain at each corner from `make wideband`. Its data, with the command, view and date of the run, is doc/records/wideband.csv.

![Wideband response](records/wideband.png)

*Figure 1. Wideband response at each corner, nominal.*

### 5.2 Two-tone linearity

Figure 2 shows the fundamental and third-order output against the input power per tone from `make twotone`. Its data is doc/records/twotone.csv, and the intercepts are those of section 4.6.

![Two-tone linearity](records/twotone.png)

*Figure 2. Fundamental and third-order products against input power per tone, nominal.*

### 5.3 Compression in both modes

Figure 3 shows the gain against available input power at tt in both modes, with each mode's 1 dB compression point marked, from the compression bench (`make compression`). Its data, with the run that made it, is doc/records/compression.csv.

![Compression in both modes](compression.png)

*Figure 3. Gain against available input power at 2.44 GHz in high and low gain, tt, nominal.*

### 5.4 Range crossings

The benches were also run at the crossings of the specification's ranges (`make crossings`): every step at the five corners, with every coil 5% low and high, every coil's winding capacitance 20% low and high and every coil's Q at 7.5, and the four crossings of the passives against the transistors. Each crossing's figures and each bias device's margin from triode are in doc/records/crossings.csv, whose header names its command, commit and date, and in doc/records/crossings.rst. A crossing that misses its aim is listed in signoff/pending.

## 6 Layout

The core is drawn by layout/wesplit_core.py, a klayout.db script (`make layout`), and shown in Figure 4. The pair is a common-centroid row of 4 um fingers contacted at both ends, and the loads are interleaved with dummies. The followers, sinks and coupling capacitors are mirrored about the pair's axis, on which Mt, C_blk, the tail trim C_tune and C_drn are placed.

![Layout of the core](layout.png)

*Figure 4. Layout of wesplit_core, plotted by layout/plot.py from the drawn GDS.*

## 7 Area

### 7.1 Drawn core

The area of the drawn core is given in the table below, as its sign-off run measured it from the GDS that it judged.

<!-- table: core_area -->

Generated by `make datasheet` from `signoff run signoff/wesplit_core.toml` (build/signoff/wesplit_core), commit c96564e72ba4, report written 2026-12-23 18:55 UTC, SIGNOFF PASS.

| Cell         | Figure                | Area (um2) |
|--------------|-----------------------|------------|
| wesplit_core | wesplit_core.area_um2 | 8229       |

<!-- end table -->

### 7.2 Outside the drawn core, estimated

The coils and the MIM capacitors outside the core are not drawn, so their area is an estimate. It is given in the table below for every coil and MIM capacitor in the netlists of the run of section 4.1 that lie outside the core: spice/wesplit.spice and the SPICE netlists of the cells that the run simulated without a layout.

Each MIM capacitor is counted as its units' plates alone, w by l for each unit, with the units counted from the instance's mult. The kit's spacing between units and the wiring of the plates are not included.

Each coil is simulated with the parasitics of the kit's spiral sky130_fd_pr__ind_05_220, whose winding capacitance is scaled by the coil's value over that spiral's (spice/wesplit_coil.spice). Its area is scaled in the same way, as A = W x H x l / L_kit, where l is the coil's value from spice/wesplit.spice and L_kit is the sum of the two coil halves in the kit's model of that spiral. W and H are the width and height of the inductor marker (layer 82/24) of sky130_fd_pr__rf_test_coil3 in the kit's sky130_fd_pr.gds, which is the drawing of that spiral: five turns round a 220 um opening, as the kit's KLayout LVS rules describe sky130_fd_pr__ind_05_220. Clearance between the coils is not included.

<!-- table: outside_area -->

Generated by `make datasheet` from `signoff run signoff/wesplit.toml` (build/signoff/wesplit), commit c96564e72ba4, report written 2026-12-23 18:55 UTC, SIGNOFF PASS.

| Part  | Block         | Instance | Geometry                            | Units | Area (um2) |
|-------|---------------|----------|-------------------------------------|-------|------------|
| Coil  | wesplit_match | XLIN     | 365.1 x 365.1 um x 6.800 / 9.920 nH | 1     | 91364      |
| Coil  | wesplit_amp   | XLTAIL1  | 365.1 x 365.1 um x 6.050 / 9.920 nH | 1     | 81287      |
| Coil  | wesplit_amp   | XLTAIL2  | 365.1 x 365.1 um x 6.050 / 9.920 nH | 1     | 81287      |
| Coil  | wesplit_amp   | XLDRN    | 365.1 x 365.1 um x 9.900 / 9.920 nH | 1     | 133015     |
| MIM   | wesplit_amp   | XCF      | 30.00 x 30.00 um                    | 80    | 72000      |
| MIM   | wesplit_amp   | XCD      | 30.00 x 30.00 um                    | 11    | 9900       |
| MIM   | wesplit_bias  | XCT      | 30.00 x 30.00 um                    | 6     | 5400       |
| MIM   | wesplit_bias  | XCF      | 30.00 x 30.00 um                    | 3     | 2700       |
| MIM   | wesplit_input | XCIN     | 30.00 x 30.00 um                    | 2     | 1800       |
| MIM   | wesplit_input | XCSH     | 10.00 x 10.00 um                    | 1     | 100.0      |
| MIM   | wesplit_input | XCGN     | 30.00 x 30.00 um                    | 2     | 1800       |
| MIM   | wesplit_input | XCVG     | 30.00 x 30.00 um                    | 3     | 2700       |
| Total |               |          |                                     |       | 483352     |

<!-- end table -->

The whole IP is estimated as the sum of the totals of sections 7.1 and 7.2. Wiring between the blocks and to the pads is not included.

## 8 Scope

The specification asks for no logic. The enable pin drives transistor switches inside wesplit_bias, so the IP has no RTL, no reset test and no OpenROAD flow. The coils and the blocks outside the core, the gain switches and the pad among them, are not drawn (section 7.2), and the mixer whose input pair loads the outputs is not part of the IP.
