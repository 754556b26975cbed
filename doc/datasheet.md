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

Generated by `make datasheet` from `signoff run signoff/wesplit.toml` (build/signoff/wesplit), commit 7df57590b480, report written 2026-12-23 22:54 UTC, SIGNOFF PASS.

| Row                      | Parameter                                                                                                                                                      | Held at                                   | Least     | Typical | Greatest | Worst   | Where                        | Limit                     | Unit | Status        | View                                                                                 |
|--------------------------|----------------------------------------------------------------------------------------------------------------------------------------------------------------|-------------------------------------------|-----------|---------|----------|---------|------------------------------|---------------------------|------|---------------|--------------------------------------------------------------------------------------|
| gain                     | Differential output over input-port voltage at 2.44 GHz                                                                                                        | 5 corners                                 | 15.59     | 16.35   | 16.35    | 15.59   | ss_cold                      | at least 6                | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| phase_imbalance          | Phase imbalance, largest magnitude over 2.40 to 2.48 GHz, worst of 20 mismatch samples at each corner                                                          | 5 corners, 20 samples                     | 0.3245    |         | 1.960    | 1.960   | ff_hot sample 14             | at most 2.5               | deg  | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| cmrr                     | Common-mode rejection at 2.44 GHz, worst of 20 mismatch samples at each corner                                                                                 | 5 corners, 20 samples                     | 36.76     |         | 77.58    | 36.76   | ff_hot sample 14             | at least 30               | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| cmrr_typical             | Common-mode rejection at 2.44 GHz, typical (stretch)                                                                                                           | tt                                        | 60.23     | 60.23   | 60.23    | 60.23   | tt                           | at least 40               | dB   | met (stretch) | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| ripple_100m              | Differential output over a 10 mV supply ripple at 100 MHz, worst of 20 samples                                                                                 | tt, 20 samples                            | -58.38    |         | -47.36   | -47.36  | tt sample 13                 | at most -30               | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| ripple_2g44              | Differential output over a 10 mV supply ripple at 2.44 GHz, worst of 20 samples                                                                                | tt, 20 samples                            | -40.83    |         | -40.23   | -40.23  | tt sample 20                 | at most -30               | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| s11                      | Input S11, worst over 2.40 to 2.48 GHz                                                                                                                         | 5 corners                                 | -14.99    | -14.99  | -10.70   | -10.70  | ss_hot                       | at most -8                | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| noise_figure             | Noise figure at 2.44 GHz, from .noise                                                                                                                          | 5 corners                                 | 4.285     | 5.860   | 7.461    | 7.461   | ss_hot                       | at most 8                 | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| supply_current           | Supply current, enabled, from a transient                                                                                                                      | tt                                        | 9.002     | 9.002   | 9.002    | 9.002   | tt                           | at most 11                | mA   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| input_p1db               | Input 1 dB compression point (stretch)                                                                                                                         | tt                                        | -13.34    | -13.34  | -13.34   | -13.34  | tt                           | at least -15              | dBm  | met (stretch) | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| function_typical         | Whole circuit from enable: common-mode rejection of a 2.44 GHz tone, typical                                                                                   | tt                                        | 61.74     | 61.74   | 61.74    | 61.74   | tt                           | at least 30               | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| function                 | Whole circuit from enable: common-mode rejection of a 2.44 GHz tone                                                                                            | 5 corners                                 | 37.78     | 61.74   | 61.74    | 37.78   | ff_hot                       | at least 30               | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| stability_odd_k          | Odd-mode two-port Rollett factor, least over 0.1 to 10 GHz                                                                                                     | 5 corners                                 | 77.92     | 102.4   | 135.4    | 77.92   | ff_cold                      | at least 1                |      | met           | model of extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| stability_odd_delta      | Odd-mode two-port \|delta\|, largest over 0.1 to 10 GHz                                                                                                        | 5 corners                                 | 0.9042    | 0.9069  | 0.9095   | 0.9095  | ff_cold                      | at most 1                 |      | met           | model of extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| stability_even_k         | Even-mode two-port Rollett factor, least over 0.1 to 10 GHz                                                                                                    | 5 corners                                 | 103.2     | 147.1   | 254.8    | 103.2   | ff_cold                      | at least 1                |      | met           | model of extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| stability_even_delta     | Even-mode two-port \|delta\|, largest over 0.1 to 10 GHz                                                                                                       | 5 corners                                 | 0.9084    | 0.9093  | 0.9108   | 0.9108  | ff_cold                      | at most 1                 |      | met           | model of extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| step_decay               | Step response, late over early peak-to-peak of the differential output                                                                                         | 5 corners                                 | 0.01135   | 0.01274 | 0.01396  | 0.01396 | ss_hot                       | at most 0.1               |      | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| model_agreement          | Model CMRR at 2.44 GHz less transistor CMRR, magnitude                                                                                                         | 5 corners                                 | 2.979e-04 | 0.02196 | 0.02196  | 0.02196 | tt                           | at most 3                 | dB   | met           | model of extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| model_cmrr               | Common-mode rejection at 2.44 GHz predicted by the model                                                                                                       | 5 corners                                 | 37.77     | 60.26   | 60.26    | 37.77   | ff_hot                       | at least 30               | dB   | met           | model of extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| ripple_100m_corners      | Ripple at 100 MHz, worst of 20 samples at each corner, the project's own row beside the specification's ripple_100m at tt                                      | 5 corners, 20 samples                     | -75.50    |         | -44.93   | -44.93  | ss_hot sample 13             | at most -30               | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| ripple_2g44_corners      | Ripple at 2.44 GHz, worst of 20 samples at each corner, the project's own row beside the specification's ripple_2g44 at tt                                     | 5 corners, 20 samples                     | -42.46    |         | -38.98   | -38.98  | ff_hot sample 20             | at most -30               | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| ripple_peak_corners      | Worst ripple over 0.1 to 3 GHz, worst of 20 samples at each corner, the project's own row                                                                      | 5 corners, 20 samples                     | -42.42    |         | -38.68   | -38.68  | ff_hot sample 20             | at most -30               | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| cmrr_coil_tolerance      | Common-mode rejection at 2.44 GHz with every coil's winding capacitance 10% low and high, worst of 20 samples at each corner, the project's own row            | 5 corners, 20 samples, c_wind 0.9 and 1.1 | 35.88     |         | 63.92    | 35.88   | ff_hot c_wind=0.9 sample 14  | at least 30               | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| phase_coil_tolerance     | Phase imbalance over 2.40 to 2.48 GHz with every coil's winding capacitance 10% low and high, worst of 20 samples at each corner, the project's own row        | 5 corners, 20 samples, c_wind 0.9 and 1.1 | 0.3517    |         | 2.128    | 2.128   | ff_hot c_wind=0.9 sample 14  | at most 2.5               | deg  | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| cmrr_3sigma              | Common-mode rejection at 2.44 GHz, mean less three sigma over 20 samples at each corner, the project's own row                                                 | 5 corners, 20 samples                     | 35.97     |         | 77.09    | 35.97   | ff_hot, 3sigma of 20 samples | at least 30               | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| gain_step                | High-gain less low-gain gain at 2.44 GHz, both from one run, every one of 20 samples at each corner, the project's own row                                     | 5 corners, 20 samples                     | 15.74     |         | 16.79    | 16.79   | tt sample 17                 | at least 15, at most 17.5 | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| gain_step_coil_tolerance | High-gain less low-gain gain at 2.44 GHz with every coil's winding capacitance 10% low and high, every one of 20 samples at each corner, the project's own row | 5 corners, 20 samples, c_wind 0.9 and 1.1 | 15.10     |         | 17.48    | 17.48   | tt c_wind=0.9 sample 17      | at least 15, at most 17.5 | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| ip1db_low                | Input 1 dB compression point in low gain, the project's own row                                                                                                | tt, gain_low 1                            | 2.659     |         | 2.659    | 2.659   | tt gain_low=1                | at least 0                | dBm  | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| tone_cmrr_low            | Common-mode rejection of the whole circuit with a 0 dBm tone in low gain, from a transient, the project's own row                                              | 5 corners, gain_low 1                     | 36.30     |         | 53.94    | 36.30   | ff_hot gain_low=1            | at least 30               | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| bypass_off_low           | Least margin of the off bypass switch's channel above its gate with a 0 dBm tone in low gain, the project's own row                                            | 5 corners, gain_low 1                     | 1400      |         | 1781     | 1400    | ss_cold gain_low=1           | at least 0                | mV   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| bypass_junction_low      | Lowest voltage of the off bypass switch's channel terminals above vss with a 0 dBm tone in low gain, the project's own row                                     | 5 corners, gain_low 1                     | 1298      |         | 1680     | 1298    | ss_cold gain_low=1           | at least 0                | mV   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| gain_settle              | Time from a gain_low edge until the differential output stays within 1 dB of its final amplitude, worse of the two directions, the project's own row           | 5 corners                                 | 0.1006    | 0.1490  | 0.2297   | 0.2297  | ss_cold                      | at most 0.5               | us   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| cmrr_low                 | Common-mode rejection at 2.44 GHz in low gain, worst of 20 samples at each corner, the project's own row                                                       | 5 corners, 20 samples, gain_low 1         | 36.76     |         | 77.58    | 36.76   | ff_hot gain_low=1 sample 14  | at least 30               | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| phase_low                | Phase imbalance over 2.40 to 2.48 GHz in low gain, worst of 20 samples at each corner, the project's own row                                                   | 5 corners, 20 samples, gain_low 1         | 0.3245    |         | 1.960    | 1.960   | ff_hot gain_low=1 sample 14  | at most 2.5               | deg  | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| s11_low                  | Input S11 in low gain, worst over 2.40 to 2.48 GHz, the project's own row                                                                                      | 5 corners, gain_low 1                     | -18.06    |         | -15.75   | -15.75  | ss_hot gain_low=1            | at most -8                | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| nf_low                   | Noise figure at 2.44 GHz in low gain, from .noise, the project's own row                                                                                       | 5 corners, gain_low 1                     | 20.10     |         | 21.93    | 21.93   | ss_hot gain_low=1            | at most 25                | dB   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| current_low              | Supply current in low gain, enabled, from a transient, the project's own row                                                                                   | tt, gain_low 1                            | 9.002     |         | 9.002    | 9.002   | tt gain_low=1                | at most 11                | mA   | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |
| bypass_ron               | On-resistance of the bypass switch between its terminals in high gain, from a 1 mA test current at the operating point, the project's own row                  | ss_hot                                    | 1.770     |         | 1.770    | 1.770   | ss_hot                       | at most 2                 | ohm  | met           | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input          |

<!-- end table -->

Least and Greatest are taken over every value of the row in the run, mismatch samples included, and Typical is the nominal value at tt where the run has one. Worst is the figure that the run judged against the limit, at the corner or sample given under Where. A row held over mismatch samples has no nominal run, so it has no typical value. A stretch row is printed and gates nothing.

The View column names the netlist of each block as the run records it. The run's own table labels every row of this configuration "on the schematic" because wesplit_input, wesplit_bias and wesplit_coil have no layout, while the drawn core is simulated from its extracted netlist. The rows marked model come from the two-port model bench, which simulates the blocks apart and joins them.

The items that are not closed yet stand in signoff/pending with their reasons and best figures.

### 4.2 Low-gain mode

With gain_low high the pad is switched in. The table below holds the low-gain rows of the project and the rows that judge the change between the modes, from the same run as section 4.1. The gain step is the high-gain gain less the low-gain gain at 2.44 GHz, with both taken as the differential output over the input-port voltage. gain_settle is the time from a gain_low edge, driven through 1 kohm with a 100 ps edge, until the differential output stays within 1 dB of its final amplitude, the worse of the two directions. The change into high gain is the slower, because the bypass turns on only as its channel's bias falls from vdd through 3.3 kohm.

<!-- table: low_gain -->

Generated by `make datasheet` from `signoff run signoff/wesplit.toml` (build/signoff/wesplit), commit 7df57590b480, report written 2026-12-23 22:54 UTC, SIGNOFF PASS.

| Row                      | Parameter                                                                                                                                                      | Held at                                   | Least  | Typical | Greatest | Worst  | Where                       | Limit                     | Unit | Status | View                                                                        |
|--------------------------|----------------------------------------------------------------------------------------------------------------------------------------------------------------|-------------------------------------------|--------|---------|----------|--------|-----------------------------|---------------------------|------|--------|-----------------------------------------------------------------------------|
| gain_step                | High-gain less low-gain gain at 2.44 GHz, both from one run, every one of 20 samples at each corner, the project's own row                                     | 5 corners, 20 samples                     | 15.74  |         | 16.79    | 16.79  | tt sample 17                | at least 15, at most 17.5 | dB   | met    | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| gain_step_coil_tolerance | High-gain less low-gain gain at 2.44 GHz with every coil's winding capacitance 10% low and high, every one of 20 samples at each corner, the project's own row | 5 corners, 20 samples, c_wind 0.9 and 1.1 | 15.10  |         | 17.48    | 17.48  | tt c_wind=0.9 sample 17     | at least 15, at most 17.5 | dB   | met    | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| ip1db_low                | Input 1 dB compression point in low gain, the project's own row                                                                                                | tt, gain_low 1                            | 2.659  |         | 2.659    | 2.659  | tt gain_low=1               | at least 0                | dBm  | met    | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| tone_cmrr_low            | Common-mode rejection of the whole circuit with a 0 dBm tone in low gain, from a transient, the project's own row                                              | 5 corners, gain_low 1                     | 36.30  |         | 53.94    | 36.30  | ff_hot gain_low=1           | at least 30               | dB   | met    | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| bypass_off_low           | Least margin of the off bypass switch's channel above its gate with a 0 dBm tone in low gain, the project's own row                                            | 5 corners, gain_low 1                     | 1400   |         | 1781     | 1400   | ss_cold gain_low=1          | at least 0                | mV   | met    | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| bypass_junction_low      | Lowest voltage of the off bypass switch's channel terminals above vss with a 0 dBm tone in low gain, the project's own row                                     | 5 corners, gain_low 1                     | 1298   |         | 1680     | 1298   | ss_cold gain_low=1          | at least 0                | mV   | met    | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| gain_settle              | Time from a gain_low edge until the differential output stays within 1 dB of its final amplitude, worse of the two directions, the project's own row           | 5 corners                                 | 0.1006 | 0.1490  | 0.2297   | 0.2297 | ss_cold                     | at most 0.5               | us   | met    | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| cmrr_low                 | Common-mode rejection at 2.44 GHz in low gain, worst of 20 samples at each corner, the project's own row                                                       | 5 corners, 20 samples, gain_low 1         | 36.76  |         | 77.58    | 36.76  | ff_hot gain_low=1 sample 14 | at least 30               | dB   | met    | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| phase_low                | Phase imbalance over 2.40 to 2.48 GHz in low gain, worst of 20 samples at each corner, the project's own row                                                   | 5 corners, 20 samples, gain_low 1         | 0.3245 |         | 1.960    | 1.960  | ff_hot gain_low=1 sample 14 | at most 2.5               | deg  | met    | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| s11_low                  | Input S11 in low gain, worst over 2.40 to 2.48 GHz, the project's own row                                                                                      | 5 corners, gain_low 1                     | -18.06 |         | -15.75   | -15.75 | ss_hot gain_low=1           | at most -8                | dB   | met    | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| nf_low                   | Noise figure at 2.44 GHz in low gain, from .noise, the project's own row                                                                                       | 5 corners, gain_low 1                     | 20.10  |         | 21.93    | 21.93  | ss_hot gain_low=1           | at most 25                | dB   | met    | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| current_low              | Supply current in low gain, enabled, from a transient, the project's own row                                                                                   | tt, gain_low 1                            | 9.002  |         | 9.002    | 9.002  | tt gain_low=1               | at most 11                | mA   | met    | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |
| bypass_ron               | On-resistance of the bypass switch between its terminals in high gain, from a 1 mA test current at the operating point, the project's own row                  | ss_hot                                    | 1.770  |         | 1.770    | 1.770  | ss_hot                      | at most 2                 | ohm  | met    | extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input |

<!-- end table -->

The off bypass is held with its channel at least 1.3 V above vss and above its gate over the swing of a 0 dBm input (rows bypass_junction_low and bypass_off_low), so no off switch turns on and no junction is forward-biased. The supply current is the same in both modes, because the switches carry no DC current.

### 4.3 Drawn core

The drawn core alone is held to the main figure of the specification by its own run, in the table below, which also checks its DRC and LVS and extracts it.

<!-- table: core -->

Generated by `make datasheet` from `signoff run signoff/wesplit_core.toml` (build/signoff/wesplit_core), commit 7df57590b480, report written 2026-12-23 22:54 UTC, SIGNOFF PASS.

| Row       | Parameter                                                 | Held at   | Least | Typical | Greatest | Worst | Where  | Limit       | Unit | Status | View                   |
|-----------|-----------------------------------------------------------|-----------|-------|---------|----------|-------|--------|-------------|------|--------|------------------------|
| core_cmrr | Common-mode rejection at 2.44 GHz with the extracted core | 5 corners | 37.77 | 60.23   | 60.23    | 37.77 | ff_hot | at least 30 | dB   | met    | extracted wesplit_core |

<!-- end table -->

### 4.4 Balance over 100 mismatch samples

The sign-off holds balance over 20 samples at each corner. The record in the table below takes 100 samples at the five corners, and at ss_cold and ff_hot with every coil's winding capacitance moved by 10% (`make mismatch SAMPLES=100`).

<!-- table: mismatch -->

Generated by `make datasheet` from doc/records/mismatch.csv, made by `benches/mismatch.py --samples 100 --out build/mismatch -j 3`, commit 6a5776551bad, 2026-12-23 22:40 UTC, view: ac with mismatch on: Schematic of wesplit_bias, wesplit_input, wesplit_coil, and the extracted layout of wesplit_core.

| case               | corner  | settings   | samples | cmrr_db_nominal | cmrr_db_worst | cmrr_db_worst_sample | cmrr_db_sigma | phase_imbalance_deg_nominal | phase_imbalance_deg_worst | phase_imbalance_deg_worst_sample | phase_imbalance_deg_sigma | misses | failures |
|--------------------|---------|------------|---------|-----------------|---------------|----------------------|---------------|-----------------------------|---------------------------|----------------------------------|---------------------------|--------|----------|
| tt                 | tt      |            | 100     | 60.23           | 45.49         | 72                   | 6.380         | 0.3797                      | 0.5771                    | 48                               | 0.06320                   |        |          |
| ss_cold            | ss_cold |            | 100     | 38.80           | 37.01         | 72                   | 0.6990        | 1.635                       | 1.890                     | 72                               | 0.1110                    |        |          |
| ss_hot             | ss_hot  |            | 100     | 39.90           | 37.51         | 68                   | 1.010         | 1.335                       | 1.593                     | 99                               | 0.1190                    |        |          |
| ff_cold            | ff_cold |            | 100     | 41.41           | 38.91         | 35                   | 0.9090        | 0.9367                      | 1.126                     | 48                               | 0.08220                   |        |          |
| ff_hot             | ff_hot  |            | 100     | 37.77           | 36.76         | 14                   | 0.4690        | 1.765                       | 1.960                     | 14                               | 0.08940                   |        |          |
| ss_cold_c_wind_1.1 | ss_cold | c_wind=1.1 | 100     | 37.73           | 36.17         | 72                   | 0.6150        | 1.810                       | 2.062                     | 72                               | 0.1110                    |        |          |
| ff_hot_c_wind_0.9  | ff_hot  | c_wind=0.9 | 100     | 36.80           | 35.88         | 14                   | 0.4210        | 1.931                       | 2.128                     | 14                               | 0.09030                   |        |          |

<!-- end table -->

### 4.5 Model against the transistors

The figures that the two-port model predicts at tt are compared with those of the whole transistor circuit in the table below (`make model`).

<!-- table: model -->

Generated by `make datasheet` from doc/records/model.csv, made by `signoff sim signoff/wesplit.toml model --corner C --samples 0, for C in tt ss_cold ss_hot ff_cold ff_hot`, commit aa3111a76c60, 2026-12-23 22:40 UTC, view: equation model from block simulations (extracted core) beside the whole transistor circuit's ac and noise in both gain modes in the same run, nominal.

| figure                   | unit | tt model    | tt transistors | ss_cold model | ss_cold transistors | ss_hot model | ss_hot transistors | ff_cold model | ff_cold transistors | ff_hot model | ff_hot transistors |
|--------------------------|------|-------------|----------------|---------------|---------------------|--------------|--------------------|---------------|---------------------|--------------|--------------------|
| gain_db                  | dB   | 16.35       | 16.35          | 15.59         | 15.59               | 15.88        | 15.88              | 16.25         | 16.25               | 16.09        | 16.09              |
| cmrr_db                  | dB   | 60.26       | 60.23          | 38.80         | 38.80               | 39.89        | 39.90              | 41.41         | 41.41               | 37.77        | 37.77              |
| phase_imbalance_deg      | deg  | 0.3795      | 0.3797         | 1.635         | 1.635               | 1.336        | 1.335              | 0.9368        | 0.9367              | 1.766        | 1.765              |
| amp_imbalance_db         | dB   | 0.01690     | 0.01700        | 0.01090       | 0.01100             | 0.09960      | 0.09960            | 0.1077        | 0.1077              | 0.03590      | 0.03600            |
| stage1_cmrr_db           | dB   | 63.29       | 63.29          | 38.21         | 38.21               | 38.43        | 38.43              | 41.77         | 41.77               | 38.22        | 38.22              |
| s11_db                   | dB   | -14.92      | -14.99         | -13.84        | -13.90              | -10.67       | -10.70             | -10.70        | -10.73              | -12.00       | -12.04             |
| ripple_100m_db           | dB   | -55.81      | -56.12         | -52.42        | -54.03              | -53.59       | -53.31             | -55.47        | -56.43              | -54.64       | -53.12             |
| ripple_2g44_db           | dB   | -40.47      | -40.44         | -42.09        | -42.06              | -39.98       | -39.92             | -40.93        | -40.92              | -39.22       | -39.19             |
| nf_db                    | dB   | 5.737       | 5.860          | 4.855         | 4.994               | 7.336        | 7.461              | 4.180         | 4.285               | 6.605        | 6.700              |
| gain_low_db              | dB   | -0.2423     | -0.2415        | -0.3545       | -0.3535             | -0.4453      | -0.4441            | 0.07530       | 0.07570             | -0.3852      | -0.3842            |
| gain_step_db             | dB   | 16.60       | 16.59          | 15.95         | 15.95               | 16.32        | 16.32              | 16.18         | 16.18               | 16.48        | 16.48              |
| cmrr_low_db              | dB   | 60.26       | 60.23          | 38.80         | 38.80               | 39.89        | 39.90              | 41.41         | 41.41               | 37.77        | 37.77              |
| s11_low_db               | dB   | -17.12      | -17.12         | -16.94        | -16.93              | -15.75       | -15.75             | -18.07        | -18.06              | -16.56       | -16.57             |
| nf_low_db                | dB   | 21.19       | 21.20          | 20.22         | 20.23               | 21.92        | 21.93              | 20.09         | 20.10               | 21.65        | 21.66              |
| tail_zcp_need            | ohm  | -108 - j482 |                | -121 - j505   |                     | -144 - j509  |                    | -75 - j470    |                     | -93 - j461   |                    |
| tail_zcp_pres            | ohm  | 175 - j307  |                | 118 - j263    |                     | 133 - j248   |                    | 252 - j368    |                     | 281 - j351   |                    |
| dnode_zcp_need           | ohm  | 49 + j897   |                | 49 + j863     |                     | 65 + j891    |                    | 33 + j884     |                     | 42 + j886    |                    |
| dnode_zcp_pres           | ohm  | 54 - j342   |                | 33 - j269     |                     | 85 - j427    |                    | 36 - j282     |                     | 99 - j458    |                    |
| stage1_bound_db          | dB   | 31.95       |                | 32.28         |                     | 29.38        |                    | 35.33         |                     | 31.88        |                    |
| stage1_symmetric_cmrr_db | dB   | 28.03       |                | 26.34         |                     | 25.00        |                    | 32.17         |                     | 30.34        |                    |
| match_gain_db            | dB   | 2.500       |                | 1.870         |                     | 2.590        |                    | 1.780         |                     | 2.720        |                    |
| stage1_gain_db           | dB   | 8.730       |                | 9.990         |                     | 7.190        |                    | 11.00         |                     | 7.500        |                    |
| stage2_gain_db           | dB   | -1.710      |                | -1.760        |                     | -1.880       |                    | -1.720        |                     | -1.910       |                    |
| pad_gain_db              | dB   | -0.08000    |                | -0.02000      |                     | -0.5600      |                    | 0.1100        |                     | -0.3700      |                    |
| pad_gain_low_db          | dB   | -16.67      |                | -15.96        |                     | -16.88       |                    | -16.07        |                     | -16.85       |                    |
| bypass_ron_ohm           | ohm  | 1.260       |                | 1.250         |                     | 1.760        |                    | 0.8000        |                     | 1.530        |                    |
| bypass_off_ff            | fF   | 74.69       |                | 72.44         |                     | 72.44        |                    | 77.15         |                     | 77.14        |                    |
| shunt_ron_ohm            | ohm  | 3.790       |                | 3.770         |                     | 5.300        |                    | 2.390         |                     | 4.600        |                    |
| k_odd_min                |      | 102.4       |                | 89.98         |                     | 135.4        |                    | 77.92         |                     | 124.6        |                    |
| delta_odd_max            |      | 0.9069      |                | 0.9083        |                     | 0.9042       |                    | 0.9095        |                     | 0.9051       |                    |
| k_even_min               |      | 147.1       |                | 119.1         |                     | 254.8        |                    | 103.2         |                     | 200.6        |                    |
| delta_even_max           |      | 0.9093      |                | 0.9098        |                     | 0.9084       |                    | 0.9108        |                     | 0.9089       |                    |

<!-- end table -->

### 4.6 Linearity

The input third-order intercept is given in the table below, from a two-tone transient with tones at 2.43 and 2.45 GHz (`make twotone`), in high gain at three corners and in low gain at tt.

<!-- table: iip3 -->

Generated by `make datasheet` from doc/records/iip3.csv, made by `make twotone`, commit 452496b1219d, 2026-12-23 23:30 UTC, view: extracted core (wesplit_core from its layout; schematic of wesplit_bias, wesplit_input, wesplit_coil), nominal (--samples 0), transient.

| mode      | corner  | iip3_dbm | oip3_dbm | fit_pin_dbm                 | fundamental_slope | im3_slope | status |
|-----------|---------|----------|----------|-----------------------------|-------------------|-----------|--------|
| high gain | tt      | -3.729   | 8.645    | -50 -45 -40 -35 -30 -25 -20 | 0.9840            | 3.005     | ok     |
| high gain | ss_cold | -4.016   | 8.878    | -50 -45 -40 -35 -30 -25 -20 | 0.9825            | 3.011     | ok     |
| high gain | ff_hot  | -3.873   | 7.306    | -50 -45 -40 -35 -30 -25 -20 | 0.9835            | 2.993     | ok     |
| low gain  | tt      | 12.49    | 8.994    | -29 -24 -19 -14 -9 -4       | 0.9790            | 3.075     | ok     |

<!-- end table -->

## 5 Typical curves

### 5.1 Wideband response

Figure 1 shows gain, CMRR, phase imbalance, S11 and noise figure in high gain at each corner from `make wideband`. Its data, with the command, view and date of the run, is doc/records/wideband.csv.

![Wideband response](records/wideband.png)

*Figure 1. Wideband response at each corner, nominal.*

### 5.2 Two-tone linearity

Figure 2 shows the fundamental and third-order output against the input power per tone from `make twotone`, in high gain at tt, ss_cold and ff_hot and in low gain at tt. Its data is doc/records/twotone.csv, and the intercepts are those of section 4.6.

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

Generated by `make datasheet` from `signoff run signoff/wesplit_core.toml` (build/signoff/wesplit_core), commit 7df57590b480, report written 2026-12-23 22:54 UTC, SIGNOFF PASS.

| Cell         | Figure                | Area (um2) |
|--------------|-----------------------|------------|
| wesplit_core | wesplit_core.area_um2 | 8229       |

<!-- end table -->

### 7.2 Outside the drawn core, estimated

The coils and the MIM capacitors outside the core are not drawn, so their area is an estimate. It is given in the table below for every coil and MIM capacitor in the netlists of the run of section 4.1 that lie outside the core: spice/wesplit.spice and the SPICE netlists of the cells that the run simulated without a layout.

Each MIM capacitor is counted as its units' plates alone, w by l for each unit, with the units counted from the instance's mult. The kit's spacing between units and the wiring of the plates are not included.

Each coil is simulated with the parasitics of the kit's spiral sky130_fd_pr__ind_05_220, whose winding capacitance is scaled by the coil's value over that spiral's (spice/wesplit_coil.spice). Its area is scaled in the same way, as A = W x H x l / L_kit, where l is the coil's value from spice/wesplit.spice and L_kit is the sum of the two coil halves in the kit's model of that spiral. W and H are the width and height of the inductor marker (layer 82/24) of sky130_fd_pr__rf_test_coil3 in the kit's sky130_fd_pr.gds, which is the drawing of that spiral: five turns round a 220 um opening, as the kit's KLayout LVS rules describe sky130_fd_pr__ind_05_220. Clearance between the coils is not included.

<!-- table: outside_area -->

Generated by `make datasheet` from `signoff run signoff/wesplit.toml` (build/signoff/wesplit), commit 7df57590b480, report written 2026-12-23 22:54 UTC, SIGNOFF PASS.

| Part  | Block         | Instance | Geometry                            | Units | Area (um2) |
|-------|---------------|----------|-------------------------------------|-------|------------|
| Coil  | wesplit_match | XLIN     | 365.1 x 365.1 um x 7.200 / 9.920 nH | 1     | 96738      |
| Coil  | wesplit_amp   | XLTAIL1  | 365.1 x 365.1 um x 6.050 / 9.920 nH | 1     | 81287      |
| Coil  | wesplit_amp   | XLTAIL2  | 365.1 x 365.1 um x 6.050 / 9.920 nH | 1     | 81287      |
| Coil  | wesplit_amp   | XLDRN    | 365.1 x 365.1 um x 9.900 / 9.920 nH | 1     | 133015     |
| MIM   | wesplit_amp   | XCF      | 30.00 x 30.00 um                    | 80    | 72000      |
| MIM   | wesplit_amp   | XCD      | 30.00 x 30.00 um                    | 11    | 9900       |
| MIM   | wesplit_bias  | XCT      | 30.00 x 30.00 um                    | 6     | 5400       |
| MIM   | wesplit_bias  | XCF      | 30.00 x 30.00 um                    | 3     | 2700       |
| MIM   | wesplit_input | XCCTL    | 30.00 x 30.00 um                    | 12    | 10800      |
| MIM   | wesplit_input | XCA      | 30.00 x 30.00 um                    | 11    | 9900       |
| MIM   | wesplit_input | XCIN     | 30.00 x 30.00 um                    | 2     | 1800       |
| MIM   | wesplit_input | XCK      | 30.00 x 30.00 um                    | 8     | 7200       |
| MIM   | wesplit_input | XCSH     | 12.50 x 12.50 um                    | 1     | 156.2      |
| MIM   | wesplit_input | XCGN     | 30.00 x 30.00 um                    | 2     | 1800       |
| MIM   | wesplit_input | XCVG     | 30.00 x 30.00 um                    | 3     | 2700       |
| Total |               |          |                                     |       | 516682     |

<!-- end table -->

The whole IP is estimated as the sum of the totals of sections 7.1 and 7.2. Wiring between the blocks and to the pads is not included.

## 8 Scope

The specification asks for no logic. The enable pin drives transistor switches inside wesplit_bias, so the IP has no RTL, no reset test and no OpenROAD flow. The coils and the blocks outside the core, the gain switches and the pad among them, are not drawn (section 7.2), and the mixer whose input pair loads the outputs is not part of the IP.
