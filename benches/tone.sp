wesplit tone: whole circuit at 0 dBm
* ------------------------------------------------------------------------------
* tone.sp
* Whole circuit with a 0 dBm tone and the switches' swing
* ------------------------------------------------------------------------------

.include benches/fixture.spice

* ==============================================================================
* Supply and enable
* ==============================================================================
* Enabled from the operating point, so the bias has settled before the tone
VDD   vdd   0 {vdd}
VEN   en    0 {vdd}

* ==============================================================================
* 50 ohm source
* ==============================================================================
* 0 dBm available is 632.5 mV of EMF amplitude
VS src   0 dc 0 sin(0 632.46m 2.44e9 0 0 0)
RS src rf_in 50

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(rf_in) v(vdd) v(gain_low)
+ v(xdut.xmatch.xinput.byp_g) v(xdut.xmatch.xinput.sh_g)
+ v(xdut.xmatch.xinput.sw_a) v(xdut.xmatch.xinput.sw_b) v(xdut.xmatch.xinput.sh_d)

tran 2p 45n 25n 4p

let bypass_gate  = v(xdut.xmatch.xinput.byp_g)
let shunt_gate   = v(xdut.xmatch.xinput.sh_g)
let switch_a     = v(xdut.xmatch.xinput.sw_a)
let switch_b     = v(xdut.xmatch.xinput.sw_b)
let shunt_drain  = v(xdut.xmatch.xinput.sh_d)
wrdata tone.txt v(out_p) v(out_n) v(rf_in) v(vdd) v(gain_low) bypass_gate shunt_gate switch_a switch_b shunt_drain
.endc
.end
