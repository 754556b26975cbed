wesplit switch: on-resistance of the gain switches
* ------------------------------------------------------------------------------
* switch.sp
* On-resistance of the bypass and shunt switches at their bias
* ------------------------------------------------------------------------------
* Each switch carries no DC current, so its channel conductance at the
* operating point is its on-resistance for the small signal. The bypass is
* read in high gain and the pad's shunt switch in low gain.

.include benches/fixture.spice

* ==============================================================================
* Supply, enable and quiet source
* ==============================================================================
VDD   vdd   0 {vdd}
VEN   en    0 {vdd}
VS src   0 dc 0
RS src rf_in 50

.control
op
let bypass_ron_ohm = 1/@m.xdut.xmatch.xinput.xmbyp.msky130_fd_pr__nfet_01v8[gds]
let shunt_ron_ohm  = 1/@m.xdut.xmatch.xinput.xmsh.msky130_fd_pr__nfet_01v8[gds]
echo "bypass_ron_ohm = $&bypass_ron_ohm"
echo "shunt_ron_ohm = $&shunt_ron_ohm"
.endc
.end
