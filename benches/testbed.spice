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
XDUT rf_in out_p out_n en gain_low iref vdd 0 wesplit
XMIX out_p out_n vmix vmixref 0 mixer_load

* ==============================================================================
* Mixer supply and reference
* ==============================================================================
VMIX  vmix  0 1.8
VMIXR vmixref 0 1.8
IREF  vdd iref 20u

* ==============================================================================
* Gain control
* ==============================================================================
* gain_low sets the mode from the start. The control logic's driver is a
* 100 ps edge through 1 kohm. A bench that switches the mode moves
* gain_edge into its run.
.param gain_low  = 0
.param gain_mode = {gain_low}
.param gain_edge = 1
VGL  gain_drv 0 PWL(0 {gain_mode*vdd} {gain_edge} {gain_mode*vdd} {gain_edge+100p} {(1-gain_mode)*vdd})
RGL  gain_drv gain_low 1k
