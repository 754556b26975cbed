wesplit function: whole balun from enable with a 2.44 GHz tone
* ------------------------------------------------------------------------------
* function.sp
* Whole circuit from enable, -30 dBm tone
* ------------------------------------------------------------------------------

.include benches/fixture.spice

* ==============================================================================
* Supply and enable
* ==============================================================================
VDD   vdd   0 {vdd}
* en rises at 20 ns with a 100 ps edge
VEN   en    0 pulse(0 {vdd} 20n 100p 100p 10u 20u)

* ==============================================================================
* 50 ohm source
* ==============================================================================
* -30 dBm available is 20 mV of EMF amplitude. The tone starts once the bias
* has settled, 1 us after en rises.
VS src   0 dc 0 sin(0 20m 2.44e9 1.02u 0 0)
RS src rf_in 50

.control
set wr_singlescale
set wr_vecnames
tran 2p 1.06u 1.0u 4p
wrdata function.txt v(out_p) v(out_n) v(rf_in)
.endc
.end
