# Measurement and model test cases

The ac, gain step and settle cases, the files in model/ and the mismatch case are written by
make_cases.py, which is run from the project root
(`python tests/cases/make_cases.py`). The small
project in datasheet/ is written by hand for tests/test_datasheet.py, and
its own README describes it.

The ac_band.txt records in ideal, skewed, swapped, truncated and garbled are
read by the committed-case tests at the end of tests/test_measure.py, and so
are the ripple.txt records. In skewed, out_n is 1 dB larger than out_p and 5
degrees off anti-phase. swapped is the same balun with out_p and out_n
exchanged, so its signed imbalance reads -1 dB and -5 degrees while the
magnitudes stay at 1 dB and 5 degrees. ripple_peak holds a sweep from 0.1 to 3 GHz with a
peak of -24 dB at 2.1 GHz, and ripple_garbled is the same record with a letter
in its 2.1 GHz row.

gainstep holds the ac records of the two gain modes, 16.5 dB in high gain
and 0.3 dB in low gain, a step of 16.2 dB. settle holds two transient records
of a 100 MHz tone whose amplitude moves linearly over 500 ns after a gain_low
edge at 100.5 ns, from 1.0 to 0.5 into low gain and back into high gain. The
tone enters 1 dB of its final amplitude 439.0 ns and 391.3 ns after the
edge. tests/test_measure_modes.py reads both.

The Touchstone files in model/ are networks whose figures are known in closed
form: a matched 6.02 dB attenuator, a lossless matched line, a unilateral
amplifier, a symmetric four-port built from the attenuator as its even-mode
half and the amplifier as its odd-mode half, and a skewed balun (1 dB and 5
degrees) as a three-port. tests/test_model.py reads them.

model/networks.toml is written by hand. It holds the known networks of the
equation model's tests: a common-source pair with resistive load and tail,
a pair whose charge is referred to its source (so that a tail at -Z21odd/2
nulls its even mode exactly), a matched 50 ohm termination, an
L-section from 50 to 600 ohm, two symmetric T pads matched between 50 ohm
ends (one of round values with a voltage ratio of 3, one near 16 dB), and a
bypass switch's on-resistance in series between 50 ohm ends.

mismatch/ holds what signoff sim leaves for the ac bench at ss_cold with
c_wind=1.1 over four samples: its printed lines in stdout.txt and each
sample's post.log under spec/ac/. Sample 2 has the least CMRR, 29.8 dB, and
sample 3 the largest phase imbalance, 2.61 degrees. tests/test_mismatch.py
reads it.

compression/ is written by hand for tests/test_compression.py. curves.csv
gives the gain of each level of both gain modes, from which the test writes
pure tones on the post's own time grid, and stdout.txt holds what signoff sim
prints for such a run. The high-gain curve falls from 9.5 to 8.0 dB between
-10 and -5 dBm, so its 1 dB point is -8.333 dBm. The low-gain curve falls only
0.5 dB up to 0 dBm, so its sweep stops short of the 1 dB point.
