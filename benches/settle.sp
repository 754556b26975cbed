wesplit settle: output amplitude after a gain_low edge
* ------------------------------------------------------------------------------
* settle.sp
* Gain change in both directions with a -30 dBm tone
* ------------------------------------------------------------------------------

.include benches/fixture.spice

* ==============================================================================
* Supply and enable
* ==============================================================================
* Enabled from the operating point, so only the gain change settles
VDD   vdd   0 {vdd}
VEN   en    0 {vdd}

* ==============================================================================
* 50 ohm source
* ==============================================================================
* -30 dBm available, 20 mV of EMF amplitude, is linear in both modes
VS src   0 dc 0 sin(0 20m 2.44e9 0 0 0)
RS src rf_in 50

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(vdd) v(gain_low)

* gain_low switches 50 ns into each run, through the testbed's 1 kohm driver
alterparam gain_edge = 50n

* high to low gain
* The pad's shunt switch turns on within tens of ns, so this run is shorter.
alterparam gain_mode = 0
reset
tran 20p 0.6u 0 20p
wrdata settle_to_low.txt v(out_p) v(out_n) v(vdd) v(gain_low)

* low to high gain
* The bypass turns on only as its channel's bias falls from vdd through
* 3.3 kohm, so the run is carried on for about a microsecond after that.
alterparam gain_mode = 1
reset
tran 20p 1.6u 0 20p
wrdata settle_to_high.txt v(out_p) v(out_n) v(vdd) v(gain_low)
.endc
.end
