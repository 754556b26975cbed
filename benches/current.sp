wesplit current: supply current and DC levels from enable
* ------------------------------------------------------------------------------
* current.sp
* Supply current, disabled state and DC levels
* ------------------------------------------------------------------------------

.include benches/fixture.spice

* ==============================================================================
* Supply and enable
* ==============================================================================
VDD   vdd   0 {vdd}
* en rises at 50 ns with a 100 ps edge
VEN   en    0 pulse(0 {vdd} 50n 100p 100p 10u 20u)

* ==============================================================================
* 50 ohm source, quiet
* ==============================================================================
VS src   0 dc 0
RS src rf_in 50

.control
tran 100p 1.15u 0 1n

* disabled, before en rises
meas tran idd_off avg i(VDD) from=30n to=45n
meas tran viref_off avg v(iref) from=30n to=45n
* enabled, 1 us after en rises
meas tran idd_on avg i(VDD) from=1.05u to=1.15u
meas tran vdp avg v(xdut.d_p) from=1.05u to=1.15u
meas tran vdn avg v(xdut.d_n) from=1.05u to=1.15u
meas tran vtail avg v(xdut.xstage1.tail) from=1.05u to=1.15u
meas tran vdnode avg v(xdut.dnode) from=1.05u to=1.15u
meas tran vsrcp avg v(xdut.xstage2.src_p) from=1.05u to=1.15u
meas tran vgate avg v(xdut.vg) from=1.05u to=1.15u

let idd_ma = -idd_on*1e3
let idd_off_ua = abs(idd_off)*1e6
echo "idd_ma = $&idd_ma"
echo "idd_off_ua = $&idd_off_ua"
echo "iref_off_v = $&viref_off"
echo "drain_p_v = $&vdp"
echo "drain_n_v = $&vdn"
echo "tail_v = $&vtail"
echo "dnode_v = $&vdnode"
echo "follower_source_v = $&vsrcp"
echo "vg_v = $&vgate"
.endc
.end
