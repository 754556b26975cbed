* ------------------------------------------------------------------------------
* fixture.spice
* Balun, mixer load and reference shared by benches
* ------------------------------------------------------------------------------
* Each bench adds its own supply VDD on vdd, enable VEN on en and 50 ohm
* source on rf_in.

.include spice/wesplit_coil.spice
.include spice/wesplit_input.spice
.include spice/wesplit_stage1.spice
.include spice/wesplit_stage2.spice
.include spice/wesplit_core.spice
.include spice/wesplit_bias.spice
.include spice/wesplit.spice
.include benches/mixer_load.spice

.include benches/testbed.spice
