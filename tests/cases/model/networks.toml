# ------------------------------------------------------------------------------
# networks.toml
# Known networks for the equation model's tests
# ------------------------------------------------------------------------------

# Common-source pair with resistive loads and a resistive tail, no
# capacitance. The textbook gains follow from gm, ro, RL and R_tail.
[pair]
gm_s      = 0.037
gds_s     = 0.0005
load_ohm  = 400.0
tail_ohm  = 1500.0
frequency = 2.44e9

# A pair with its charge referred to the source, so that the even mode's
# transfer impedance is exactly Z21odd + 2Z_tail.
[nulled]
gm_s      = 0.037
gds_s     = 0.0021
cgs_f     = 147e-15
cgd_f     = 46e-15
cm_f      = 42e-15
load_ohm  = 95.0
frequency = 2.44e9

# A 50 ohm source into a 50 ohm shunt termination, both at 290 K.
[termination]
source_ohm      = 50.0
termination_ohm = 50.0

# L-section from 50 ohm to 600 ohm at 2.44 GHz, lossless.
[l_section]
source_ohm = 50.0
load_ohm   = 600.0
frequency  = 2.44e9

# Symmetric T pads between 50 ohm ends. The first has round values that
# match exactly (25 ohm arms, 37.5 ohm shunt, a voltage ratio of 3). The
# second is the nearest 16 dB T, with arms and shunt rounded to 0.1 mohm.
[[t_pad]]
source_ohm = 50.0
arm_ohm    = 25.0
shunt_ohm  = 37.5

[[t_pad]]
source_ohm = 50.0
arm_ohm    = 36.3193
shunt_ohm  = 16.2573

# A bypass switch's on-resistance in series between 50 ohm ends.
[bypass]
source_ohm = 50.0
switch_ohm = [0.5, 2.0, 10.0]
