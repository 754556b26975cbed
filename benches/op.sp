wesplit op: saturation margins at the operating point
* ------------------------------------------------------------------------------
* op.sp
* Saturation margin of every sink and signal device
* ------------------------------------------------------------------------------
* Reads device quantities by instance name, so it runs on the schematic
* (signoff sim --schematic).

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

* margin above saturation, vds - vdsat, in mV
let m1_margin_mv  = (@m.xdut.xamp.xcore.xstage1.xm1.msky130_fd_pr__nfet_01v8[vds]  - @m.xdut.xamp.xcore.xstage1.xm1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let m2_margin_mv  = (@m.xdut.xamp.xcore.xstage1.xm2.msky130_fd_pr__nfet_01v8[vds]  - @m.xdut.xamp.xcore.xstage1.xm2.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let mt_margin_mv  = (@m.xdut.xamp.xcore.xstage1.xmt.msky130_fd_pr__nfet_01v8[vds]  - @m.xdut.xamp.xcore.xstage1.xmt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let mf1_margin_mv = (@m.xdut.xamp.xcore.xstage2.xmf1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xamp.xcore.xstage2.xmf1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let mf2_margin_mv = (@m.xdut.xamp.xcore.xstage2.xmf2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xamp.xcore.xstage2.xmf2.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let ms1_margin_mv = (@m.xdut.xamp.xcore.xstage2.xms1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xcore.xstage2.xms1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let ms2_margin_mv = (@m.xdut.xamp.xcore.xstage2.xms2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xcore.xstage2.xms2.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let mix_margin_mv = (@m.xmix.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xmt.msky130_fd_pr__nfet_01v8[vdsat])*1e3

* tail conductance and pair transconductance
let mt_gds_ms = @m.xdut.xamp.xcore.xstage1.xmt.msky130_fd_pr__nfet_01v8[gds]*1e3
let m1_gm_ms  = @m.xdut.xamp.xcore.xstage1.xm1.msky130_fd_pr__nfet_01v8[gm]*1e3
let m2_gm_ms  = @m.xdut.xamp.xcore.xstage1.xm2.msky130_fd_pr__nfet_01v8[gm]*1e3
let ms1_gds_ms = @m.xdut.xamp.xcore.xstage2.xms1.msky130_fd_pr__nfet_01v8[gds]*1e3
let mix_pair_ma = (@m.xmix.xmm1.msky130_fd_pr__nfet_01v8[id] + @m.xmix.xmm2.msky130_fd_pr__nfet_01v8[id])*1e3

echo "m1_margin_mv = $&m1_margin_mv"
echo "m2_margin_mv = $&m2_margin_mv"
echo "mt_margin_mv = $&mt_margin_mv"
echo "mf1_margin_mv = $&mf1_margin_mv"
echo "mf2_margin_mv = $&mf2_margin_mv"
echo "ms1_margin_mv = $&ms1_margin_mv"
echo "ms2_margin_mv = $&ms2_margin_mv"
echo "mixer_sink_margin_mv = $&mix_margin_mv"
echo "mt_gds_ms = $&mt_gds_ms"
echo "m1_gm_ms = $&m1_gm_ms"
echo "m2_gm_ms = $&m2_gm_ms"
echo "ms1_gds_ms = $&ms1_gds_ms"
echo "mixer_pair_ma = $&mix_pair_ma"
.endc
.end
