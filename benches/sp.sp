wesplit sp: input match
* ------------------------------------------------------------------------------
* sp.sp
* Input S11 through a 50 ohm port
* ------------------------------------------------------------------------------

.include spice/wesplit.spice
.include benches/mixer_load.spice

* ==============================================================================
* Balun and load
* ==============================================================================
XDUT rf_in out_p out_n en iref vdd 0 wesplit
XMIX out_p out_n vmix vmixb 0 mixer_load

* ==============================================================================
* Supplies and reference
* ==============================================================================
VDD   vdd   0 {vdd}
VMIX  vmix  0 1.8
VMIXB vmixb 0 0.8
VEN   en    0 {vdd}
IREF  vdd iref 20u

* ==============================================================================
* Ports
* ==============================================================================
* ngspice's .sp needs two ports. Port 2 ends in its own 50 ohm resistor,
* apart from the balun, so S11 is the balun's alone.
VP1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
VP2 dummy 0 dc 0 ac 0 portnum 2 z0 50
RP2 dummy 0 50

.control
sp lin 81 2.40e9 2.48e9
* wrs2p stops with 'No Rbase vector given' unless this exists
let Rbase = 50
wrs2p sp.s2p
.endc
.end
