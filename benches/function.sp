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
* en rises at 20 ns and falls at 1.52 us, each with a 100 ps edge
VEN   en    0 pulse(0 {vdd} 20n 100p 100p 1.5u 20u)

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
save v(out_p) v(out_n) v(rf_in) v(en) v(vdd) v(vmix) v(xdut.xamp.xcore.tail) v(xmix.tail)

* tone
tran 2p 1.06u 1.0u 4p
wrdata function.txt v(out_p) v(out_n) v(rf_in)

* settling from enable, then disable
* The tone run's first microsecond is run again without the tone at a 1 ns
* step and carried past en's fall, so that the settled levels are read just
* before en falls, well after the tone run ends.
alter @VS[sin] = [ 0 0 2.44e9 1.02u 0 0 ]
tran 1n 2u 0 1n
let tail       = v(xdut.xamp.xcore.tail)
let mixer_tail = v(xmix.tail)
wrdata settle.txt v(en) v(vdd) v(vmix) v(out_p) v(out_n) tail mixer_tail
.endc
.end
