* ------------------------------------------------------------------------------
* testbed.spice
* Balun, mixer load and reference as every bench instantiates them
* ------------------------------------------------------------------------------
* fixture.spice includes this after the blocks. The model's decks include it
* after the sign-off header and netlist, so the whole circuit that the model
* is compared with is the benches' own.

* ==============================================================================
* Balun and load
* ==============================================================================
XDUT rf_in out_p out_n en iref vdd 0 wesplit
XMIX out_p out_n vmix vmixref 0 mixer_load

* ==============================================================================
* Mixer supply and reference
* ==============================================================================
VMIX  vmix  0 1.8
VMIXR vmixref 0 1.8
IREF  vdd iref 20u
