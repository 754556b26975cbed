wesplit ac: gain, balance and CMRR
* ------------------------------------------------------------------------------
* ac.sp
* Small-signal gain, imbalance and CMRR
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
