wesplit sensitivity: share of each matched pair in the common-mode spread
* ------------------------------------------------------------------------------
* sensitivity.sp
* One matched device moved at a time by its mismatch sigma
* ------------------------------------------------------------------------------
* Moves each matched device alone by one sigma of the kit's own mismatch
* (threshold for MOS, head and body for res_high_po, area for MIM) and reads
* the change of the common-mode ratio (v+ + v-)/(v+ - v-) at 2.44 GHz. Reads
* devices by instance name, so it runs on the schematic (--schematic).

.include benches/fixture.spice

* ==============================================================================
* Supply, enable and source
* ==============================================================================
VDD   vdd   0 {vdd}
VEN   en    0 {vdd}
VS src   0 dc 0 ac 1
RS src rf_in 50

* ==============================================================================
* One sigma of each device, from the kit's mismatch coefficients
* ==============================================================================
* nfet_01v8 scales its threshold draw by the same width and length factors
* as its delvto. The sizes here must follow the stage files and the mixer copy.
.param sig_pair  = {sw_mm_vth0_sky130_fd_pr__nfet_01v8/sqrt(0.15*192)*(0.008*8/0.15+0.992)*(0.035*7/192+0.965)*(0.001*56/(192*0.15)+0.999)}
.param sig_fol   = {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt/sqrt(0.15*64)}
.param sig_sink  = {sw_mm_vth0_sky130_fd_pr__nfet_01v8/sqrt(1*150)*(0.008*8/1+0.992)*(0.035*7/150+0.965)*(0.001*56/150+0.999)}
.param sig_mix   = {sw_mm_vth0_sky130_fd_pr__nfet_01v8/sqrt(0.15*24)*(0.008*8/0.15+0.992)*(0.035*7/24+0.965)*(0.001*56/(24*0.15)+0.999)}
.param sig_head_load = {sw_mm_sky130_fd_pr__res_generic_po_head/sqrt((5.73+0.1558)*4)}
.param sig_body_load = {sw_mm_sky130_fd_pr__res_high_po/sqrt(5.73*(5.77+0.247)*4)}
.param sig_head_term = {sw_mm_sky130_fd_pr__res_generic_po_head/sqrt(5.73+0.1558)}
.param sig_body_term = {sw_mm_sky130_fd_pr__res_high_po/sqrt(5.73*(11.5+0.247))}
.param sig_head_mixb = {sw_mm_sky130_fd_pr__res_generic_po_head/sqrt(0.69+0.1558)}
.param sig_body_mixb = {sw_mm_sky130_fd_pr__res_high_po/sqrt(0.69*(9.5+0.247))}
.param sig_cc    = {sw_mm_cmim/22.3}
VSIG1 sig1 0 {sig_pair}
VSIG2 sig2 0 {sig_fol}
VSIG3 sig3 0 {sig_sink}
VSIG4 sig4 0 {sig_mix}
VSIG5 sig5 0 {sig_head_load}
VSIG6 sig6 0 {sig_body_load}
VSIG7 sig7 0 {sig_head_term}
VSIG8 sig8 0 {sig_body_term}
VSIG9 sig9 0 {sig_head_mixb}
VSIG10 sig10 0 {sig_body_mixb}
VSIG11 sig11 0 {sig_cc}

.control
op
* the sigmas are read from the sources above, which hold them as voltages
let sig_pair = v(sig1)
let sig_fol = v(sig2)
let sig_sink = v(sig3)
let sig_mix = v(sig4)
let sig_head_load = v(sig5)
let sig_body_load = v(sig6)
let sig_head_term = v(sig7)
let sig_body_term = v(sig8)
let sig_head_mixb = v(sig9)
let sig_body_mixb = v(sig10)
let sig_cc = v(sig11)

ac lin 1 2.44e9 2.44e9
let r0 = (v(out_p) + v(out_n))/(v(out_p) - v(out_n))
let cmrr_nominal_db = -db(r0)

* pair
set acc = 0
foreach dev m.xdut.xamp.xcore.xstage1.xm1.msky130_fd_pr__nfet_01v8 m.xdut.xamp.xcore.xstage1.xm2.msky130_fd_pr__nfet_01v8
  let base = @{$dev}[delvto]
  set base = "$&base"
  let moved = base + op1.sig_pair
  alter @{$dev}[delvto] = $&moved
  ac lin 1 2.44e9 2.44e9
  let total = mag((v(out_p) + v(out_n))/(v(out_p) - v(out_n)) - ac1.r0)^2 + $acc
  set acc = "$&total"
  alter @{$dev}[delvto] = $base
end
set var_pair = "$acc"

* follower
set acc = 0
foreach dev m.xdut.xamp.xcore.xstage2.xmf1.msky130_fd_pr__nfet_01v8_lvt m.xdut.xamp.xcore.xstage2.xmf2.msky130_fd_pr__nfet_01v8_lvt
  let base = @{$dev}[delvto]
  set base = "$&base"
  let moved = base + op1.sig_fol
  alter @{$dev}[delvto] = $&moved
  ac lin 1 2.44e9 2.44e9
  let total = mag((v(out_p) + v(out_n))/(v(out_p) - v(out_n)) - ac1.r0)^2 + $acc
  set acc = "$&total"
  alter @{$dev}[delvto] = $base
end
set var_follower = "$acc"

* sink
set acc = 0
foreach dev m.xdut.xamp.xcore.xstage2.xms1.msky130_fd_pr__nfet_01v8 m.xdut.xamp.xcore.xstage2.xms2.msky130_fd_pr__nfet_01v8
  let base = @{$dev}[delvto]
  set base = "$&base"
  let moved = base + op1.sig_sink
  alter @{$dev}[delvto] = $&moved
  ac lin 1 2.44e9 2.44e9
  let total = mag((v(out_p) + v(out_n))/(v(out_p) - v(out_n)) - ac1.r0)^2 + $acc
  set acc = "$&total"
  alter @{$dev}[delvto] = $base
end
set var_sink = "$acc"

* mixer
set acc = 0
foreach dev m.xmix.xmm1.msky130_fd_pr__nfet_01v8 m.xmix.xmm2.msky130_fd_pr__nfet_01v8
  let base = @{$dev}[delvto]
  set base = "$&base"
  let moved = base + op1.sig_mix
  alter @{$dev}[delvto] = $&moved
  ac lin 1 2.44e9 2.44e9
  let total = mag((v(out_p) + v(out_n))/(v(out_p) - v(out_n)) - ac1.r0)^2 + $acc
  set acc = "$&total"
  alter @{$dev}[delvto] = $base
end
set var_mixer = "$acc"

* load
set acc = 0
foreach dev r.xdut.xamp.xcore.xstage1.xrl1 r.xdut.xamp.xcore.xstage1.xrl2
  let base = @{$dev}.rhead[resistance]
  set base = "$&base"
  let moved = base*(1 + op1.sig_head_load)
  alter @{$dev}.rhead[resistance] = $&moved
  ac lin 1 2.44e9 2.44e9
  let total = mag((v(out_p) + v(out_n))/(v(out_p) - v(out_n)) - ac1.r0)^2 + $acc
  set acc = "$&total"
  alter @{$dev}.rhead[resistance] = $base
  let base = @{$dev}.rbody[resistance]
  set base = "$&base"
  let moved = base*(1 + op1.sig_body_load)
  alter @{$dev}.rbody[resistance] = $&moved
  ac lin 1 2.44e9 2.44e9
  let total = mag((v(out_p) + v(out_n))/(v(out_p) - v(out_n)) - ac1.r0)^2 + $acc
  set acc = "$&total"
  alter @{$dev}.rbody[resistance] = $base
end
set var_load = "$acc"

* gate_bias
set acc = 0
foreach dev r.xdut.xmatch.xinput.xrterm r.xdut.xmatch.xinput.xrgn
  let base = @{$dev}.rhead[resistance]
  set base = "$&base"
  let moved = base*(1 + op1.sig_head_term)
  alter @{$dev}.rhead[resistance] = $&moved
  ac lin 1 2.44e9 2.44e9
  let total = mag((v(out_p) + v(out_n))/(v(out_p) - v(out_n)) - ac1.r0)^2 + $acc
  set acc = "$&total"
  alter @{$dev}.rhead[resistance] = $base
  let base = @{$dev}.rbody[resistance]
  set base = "$&base"
  let moved = base*(1 + op1.sig_body_term)
  alter @{$dev}.rbody[resistance] = $&moved
  ac lin 1 2.44e9 2.44e9
  let total = mag((v(out_p) + v(out_n))/(v(out_p) - v(out_n)) - ac1.r0)^2 + $acc
  set acc = "$&total"
  alter @{$dev}.rbody[resistance] = $base
end
set var_gate_bias = "$acc"

* mixer_bias
set acc = 0
foreach dev r.xmix.xrb1 r.xmix.xrb2
  let base = @{$dev}.rhead[resistance]
  set base = "$&base"
  let moved = base*(1 + op1.sig_head_mixb)
  alter @{$dev}.rhead[resistance] = $&moved
  ac lin 1 2.44e9 2.44e9
  let total = mag((v(out_p) + v(out_n))/(v(out_p) - v(out_n)) - ac1.r0)^2 + $acc
  set acc = "$&total"
  alter @{$dev}.rhead[resistance] = $base
  let base = @{$dev}.rbody[resistance]
  set base = "$&base"
  let moved = base*(1 + op1.sig_body_mixb)
  alter @{$dev}.rbody[resistance] = $&moved
  ac lin 1 2.44e9 2.44e9
  let total = mag((v(out_p) + v(out_n))/(v(out_p) - v(out_n)) - ac1.r0)^2 + $acc
  set acc = "$&total"
  alter @{$dev}.rbody[resistance] = $base
end
set var_mixer_bias = "$acc"

* coupling capacitors
set acc = 0
foreach dev c.xdut.xamp.xcore.xstage2.xcc1.c1 c.xdut.xamp.xcore.xstage2.xcc2.c1
  let base = @{$dev}[capacitance]
  set base = "$&base"
  let moved = base*(1 + op1.sig_cc)
  alter @{$dev}[capacitance] = $&moved
  ac lin 1 2.44e9 2.44e9
  let total = mag((v(out_p) + v(out_n))/(v(out_p) - v(out_n)) - ac1.r0)^2 + $acc
  set acc = "$&total"
  alter @{$dev}[capacitance] = $base
end
set var_coupling = "$acc"

* shares of the common-mode variance, and its sigma against the nominal
let variance = $var_pair + $var_follower + $var_sink + $var_mixer + $var_load + $var_gate_bias + $var_mixer_bias + $var_coupling
let sigma_cm_db = db(sqrt(variance)/mag(ac1.r0))
echo "cmrr_nominal_db = $&ac1.cmrr_nominal_db"
echo "sigma_over_nominal_cm_db = $&sigma_cm_db"
let share = 100*$var_pair/variance
echo "share_pair_pct = $&share"
let share = 100*$var_follower/variance
echo "share_follower_pct = $&share"
let share = 100*$var_sink/variance
echo "share_sink_pct = $&share"
let share = 100*$var_mixer/variance
echo "share_mixer_pct = $&share"
let share = 100*$var_load/variance
echo "share_load_pct = $&share"
let share = 100*$var_gate_bias/variance
echo "share_gate_bias_pct = $&share"
let share = 100*$var_mixer_bias/variance
echo "share_mixer_bias_pct = $&share"
let share = 100*$var_coupling/variance
echo "share_coupling_pct = $&share"
.endc
.end
