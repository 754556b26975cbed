wesplit ac: gain, balance and CMRR
* ------------------------------------------------------------------------------
* ac.sp
* Small-signal gain, imbalance and CMRR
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
ac lin 81 2.40e9 2.48e9
wrdata ac_band.txt v(out_p) v(out_n) v(rf_in)
ac dec 40 0.1e9 10e9
wrdata ac_wide.txt v(out_p) v(out_n) v(rf_in)
.endc
.end
