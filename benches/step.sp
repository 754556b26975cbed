wesplit step: step response of both modes
* ------------------------------------------------------------------------------
* step.sp
* 1 mV input step, ringing of both modes
* ------------------------------------------------------------------------------

.include benches/fixture.spice

* ==============================================================================
* Supply and enable
* ==============================================================================
VDD   vdd   0 {vdd}
VEN   en    0 {vdd}

* ==============================================================================
* 50 ohm source
* ==============================================================================
* 1 mV step at 1 ns with a 50 ps edge
VS src   0 pwl(0 0 1n 0 1.05n 1m)
RS src rf_in 50

.control
set wr_singlescale
set wr_vecnames
tran 2p 31n 0 5p
let tail = v(xdut.xamp.xcore.tail)
let dnode = v(xdut.xamp.dnode)
wrdata step.txt v(out_p) v(out_n) tail dnode
.endc
.end
