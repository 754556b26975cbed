wesplit switch: on-resistance of the gain switches
* ------------------------------------------------------------------------------
* switch.sp
* On-resistance of the bypass and shunt switches between their terminals
* ------------------------------------------------------------------------------
* A 1 mA test current is forced across each switch at its operating point,
* and the switch's terminal voltage over its own drain current is its
* on-resistance, with the diffusion resistance that the channel conductance
* alone leaves out. The bypass is read in high gain and the pad's shunt
* switch in low gain, whichever mode the run starts in.

.include benches/fixture.spice

* ==============================================================================
* Supply, enable and quiet source
* ==============================================================================
VDD   vdd   0 {vdd}
VEN   en    0 {vdd}
VS src   0 dc 0
RS src rf_in 50

* ==============================================================================
* Test currents
* ==============================================================================
IBYP xdut.xmatch.xinput.sw_a xdut.xmatch.xinput.sw_b dc 0
ISH  xdut.xmatch.xinput.sh_d 0 dc 0

.control
alterparam gain_mode = 0
reset
alter IBYP dc = 1m
alter ISH  dc = 0
op
let bypass_ron_ohm = abs(v(xdut.xmatch.xinput.sw_a) - v(xdut.xmatch.xinput.sw_b))/abs(@m.xdut.xmatch.xinput.xmbyp.msky130_fd_pr__nfet_01v8[id])
echo "bypass_ron_ohm = $&bypass_ron_ohm"

alterparam gain_mode = 1
reset
alter IBYP dc = 0
alter ISH  dc = 1m
op
let shunt_ron_ohm = abs(v(xdut.xmatch.xinput.sh_d))/abs(@m.xdut.xmatch.xinput.xmsh.msky130_fd_pr__nfet_01v8[id])
echo "shunt_ron_ohm = $&shunt_ron_ohm"
.endc
.end
