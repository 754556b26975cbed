wesplit sp: input match
* ------------------------------------------------------------------------------
* sp.sp
* Input S11 through a 50 ohm port
* ------------------------------------------------------------------------------

.include benches/fixture.spice

* ==============================================================================
* Supply and enable
* ==============================================================================
VDD   vdd   0 {vdd}
VEN   en    0 {vdd}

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
