wesplit ripple: supply ripple to differential output
* ------------------------------------------------------------------------------
* ripple.sp
* Supply ripple to the differential output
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
* 10 mV of ripple on vdd alone; the mixer copy keeps a clean supply
VDD   vdd   0 dc {vdd} ac 0.01
VMIX  vmix  0 1.8
VMIXB vmixb 0 0.8
VEN   en    0 {vdd}
IREF  vdd iref 20u

* ==============================================================================
* 50 ohm source, quiet
* ==============================================================================
VS src   0 dc 0 ac 0
RS src rf_in 50

.control
set wr_singlescale
set wr_vecnames
* 10 MHz steps land on 100 MHz and 2.44 GHz
ac lin 235 100e6 2.44e9
wrdata ripple.txt v(out_p) v(out_n) v(vdd)
.endc
.end
