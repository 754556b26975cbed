wesplit gainstep: gain in both modes from one run
* ------------------------------------------------------------------------------
* gainstep.sp
* Small-signal gain step between the two modes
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
VS src   0 dc 0 ac 1
RS src rf_in 50

.control
set wr_singlescale
set wr_vecnames

* Each mode is set here through gain_mode, so the bench gives the same
* figures whatever gain_low it is started with.
alterparam gain_mode = 0
reset
ac lin 9 2.40e9 2.48e9
wrdata gain_high.txt v(out_p) v(out_n) v(rf_in)

alterparam gain_mode = 1
reset
ac lin 9 2.40e9 2.48e9
wrdata gain_low.txt v(out_p) v(out_n) v(rf_in)
.endc
.end
