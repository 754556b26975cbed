wesplit ripple: supply ripple to differential output
* ------------------------------------------------------------------------------
* ripple.sp
* Supply ripple to the differential output
* ------------------------------------------------------------------------------

.include benches/fixture.spice

* ==============================================================================
* Supply and enable
* ==============================================================================
* 10 mV of ripple on vdd alone. The mixer copy keeps its own clean supply.
VDD   vdd   0 dc {vdd} ac 0.01
VEN   en    0 {vdd}

* ==============================================================================
* 50 ohm source, quiet
* ==============================================================================
VS src   0 dc 0 ac 0
RS src rf_in 50

.control
set wr_singlescale
set wr_vecnames
* 10 MHz steps from 0.1 to 3 GHz land exactly on 100 MHz and 2.44 GHz
ac lin 291 100e6 3e9
wrdata ripple.txt v(out_p) v(out_n) v(vdd)
.endc
.end
