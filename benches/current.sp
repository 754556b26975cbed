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
* en rises at 50 ns with a 100 ps edge. The disabled state is read from
* 30 to 45 ns, and the enabled one over the last 100 ns.
VEN   en    0 pulse(0 {vdd} 50n 100p 100p 10u 20u)

* ==============================================================================
* 50 ohm source, quiet
* ==============================================================================
VS src   0 dc 0
RS src rf_in 50

.control
set wr_singlescale
set wr_vecnames
tran 100p 1.15u 0 1n

let supply      = -i(VDD)
let iref        = v(iref)
let drain_p     = v(xdut.xamp.xcore.d_p)
let drain_n     = v(xdut.xamp.xcore.d_n)
let tail        = v(xdut.xamp.xcore.tail)
let dnode       = v(xdut.xamp.dnode)
let source_p    = v(xdut.xamp.xcore.src_p)
let source_n    = v(xdut.xamp.xcore.src_n)
let vg          = v(xdut.vg)
let mixer_pair  = -i(VMIX)
let mixer_tail  = v(xmix.tail)
wrdata current.txt supply iref drain_p drain_n tail dnode source_p source_n vg mixer_pair mixer_tail
.endc
.end
