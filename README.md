# wesplit

wesplit is an active balun for the 2.44 GHz receiver of a Bluetooth Low Energy microcontroller on SKY130. It takes the single-ended 50 ohm antenna-side signal and drives the balanced RF port of a double-balanced mixer, with common-mode rejection held above 30 dB against supply ripple from the CPU and radio logic.

Balance comes from even-mode transmission cancellation. Each differential pair's common node is given the impedance Zcp = -Z21odd/2 at 2.44 GHz rather than the highest impedance available (Viallon et al., *An Original SiGe Active Differential Output Power Splitter for Millimetre-wave Applications*, sections II and III.B).

## 1 Design

The input network steps 50 ohm up to a 610 ohm gate termination through a series coil. A common-source pair, driven on one gate, sets the gain and converts the signal, and its tail is tuned by a coil in series with a MIM DC block. A source-follower pair with a shared drain node drives the mixer through coupling capacitors, and the coil that feeds that node tunes it as the second element. A mirror from a 20 uA reference biases everything, and the enable pin switches it.

```
                      L_in (coil)
                   +---^^^^^^^---+
                   | rf_x        | g_p              d_n                  out_n
 rf_in --->+-------+------+      +-->+-----------------+---->+-----------------+-----> mixer
           | wesplit_input |--------->| wesplit_stage1  | d_p | wesplit_stage2  |-----> mixer
           | Cin, R_term   |   g_n    | M1 M2, RL, Mt,  |---->| Mf1 Mf2, Ms1    | out_p
           +---------------+          | C_blk, RC filter|     | Ms2, C_drn, Cc  |
                 ^ vg                 +--------+--------+     +--------+--------+
                 |                             | tail_x                | dnode
 iref, en --->+--------------+         L_tail (coil) to vss    L_drn (coil) and RC filter to vdd
              | wesplit_bias |---> vb_tail, vb_fol, vg
              +--------------+
```

The blocks are hand-written SPICE subcircuits in spice/, and the top level wesplit.spice holds the three coils, lumped with a Q of 10 at 2.44 GHz. The specification asks for no logic. The enable pin drives transistor switches inside wesplit_bias, so the project has no RTL, no reset test and no OpenROAD flow.

The pins are listed in the table below.

| Pin   | Direction | Description                                          |
|-------|-----------|------------------------------------------------------|
| rf_in | input     | 50 ohm single-ended RF input, DC-blocked inside      |
| out_p | output    | In-phase output, AC-coupled to the mixer's gate      |
| out_n | output    | Anti-phase output, AC-coupled to the mixer's gate    |
| en    | input     | Enable, CMOS level, high is on                       |
| iref  | input     | 20 uA bias current, shunted to vss while en is low   |
| vdd   | supply    | 1.62 to 1.98 V, 1.8 V nominal                        |
| vss   | ground    |                                                      |

## 2 Results

The figures below come from `signoff run signoff/wesplit.toml` on the schematic, with estimated wire loads and no layout yet. Each bench loads the balun with a transistor copy of the mixer's input pair. The worst corner is the one of tt, ss_cold, ss_hot, ff_cold and ff_hot that gives the figure closest to its limit.

| Figure                                      | tt     | Worst over corners   | Limit            |
|---------------------------------------------|--------|----------------------|------------------|
| Gain, differential out over port voltage    | 14.6 dB | 11.0 dB (ss_hot)    | at least 6 dB    |
| CMRR at 2.44 GHz                            | 35.6 dB | 33.9 dB (ss_hot)    | at least 30 dB   |
| CMRR of the whole circuit from enable (transient) | 35.6 dB | 34.0 dB (ss_hot) | at least 30 dB |
| Phase imbalance, 2.40 to 2.48 GHz           | 0.59 deg | 1.58 deg (ff_hot)  | at most 2.5 deg  |
| Input S11, 2.40 to 2.48 GHz                 | -15.8 dB | -11.2 dB (ss_hot)  | at most -8 dB    |
| Noise figure at 2.44 GHz                    | 5.9 dB | 7.6 dB (ss_hot)      | at most 8 dB     |
| Supply current                              | 8.87 mA | (tt only)           | at most 11 mA    |
| Supply ripple to output, 100 MHz, worst of 20 samples | -42.8 dB | (tt only) | at most -30 dB |
| Supply ripple to output, 2.44 GHz, worst of 20 samples | -36.3 dB | (tt only) | at most -30 dB |
| Step response, late over early ringing      | 0.012  | 0.014 (ss_cold)      | at most 0.1      |
| CMRR at typical (stretch)                   | 35.6 dB | (tt only)           | at least 40 dB, missed |
| Input 1 dB compression (stretch)            | -12.3 dBm | (tt only)         | at least -15 dBm |

The two-port model, its stability rows and its agreement with the transistors are not built yet, nor is the drawn core. Every open item stands in signoff/pending.

## 3 Use

`make typical` runs the balun at 1.8 V and 27 C and prints gain, imbalance, CMRR, S11, noise figure and supply current. `make check` runs the tests and the sign-off, and is what continuous integration runs (through .ci/run).

```
make typical
make check
```

`make corners VDD=1.62 TEMP=-40` runs the same benches at that supply and temperature over the five process corners, `make mismatch` runs the 20 fixed-seed mismatch samples, and `make tuning` prints the common-node admittances against -Z21odd/2. The first command on a fresh machine makes a Python virtual environment in .venv with numpy, scipy, scikit-rf, matplotlib and pytest from PyPI. ngspice 45 and the SKY130 kit under $PDK_ROOT must be installed.

## 4 Sign-off

The project needs the `signoff` command, which judges every row of the specification on the project's benches at the five corners of process, supply and temperature, with fixed-seed mismatch where matching matters. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason and best figure.

The locked limits are signoff/wesplit.limits.toml, and signoff/wesplit.toml names the blocks and benches. The benches are plain ngspice decks in benches/, and wesplit/measure.py turns the files that they write into figures.
