wesplit op: saturation margins at the operating point
* ------------------------------------------------------------------------------
* op.sp
* Saturation margin of every signal and bias device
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

* bias devices, pfets as magnitudes
let mref_margin_mv   = (@m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[vds]  - @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let mfeed_margin_mv  = (@m.xdut.xbias.xmfeed.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmfeed.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let mfeedr_margin_mv = (@m.xdut.xbias.xmfeedr.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmfeedr.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let mpd_margin_mv    = (abs(@m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let mpt_margin_mv    = (abs(@m.xdut.xbias.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmpt.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let mpf_margin_mv    = (abs(@m.xdut.xbias.xmpf.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmpf.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let mprd_margin_mv   = (abs(@m.xdut.xbias.xmprd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmprd.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let mpr_margin_mv    = (abs(@m.xdut.xbias.xmpr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmpr.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let mdt_margin_mv    = (@m.xdut.xbias.xmdt.msky130_fd_pr__nfet_01v8[vds]  - @m.xdut.xbias.xmdt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let mdf_margin_mv    = (@m.xdut.xbias.xmdf.msky130_fd_pr__nfet_01v8[vds]  - @m.xdut.xbias.xmdf.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let mr_margin_mv     = (@m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8[vds]   - @m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8[vdsat])*1e3

* gate bias current, vg and the tail it sets
let mpr_ua = abs(@m.xdut.xbias.xmpr.msky130_fd_pr__pfet_01v8[id])*1e6
let vg_v   = v(xdut.vg)
let tail_v = v(xdut.xamp.xcore.tail)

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
echo "mref_margin_mv = $&mref_margin_mv"
echo "mfeed_margin_mv = $&mfeed_margin_mv"
echo "mfeedr_margin_mv = $&mfeedr_margin_mv"
echo "mpd_margin_mv = $&mpd_margin_mv"
echo "mpt_margin_mv = $&mpt_margin_mv"
echo "mpf_margin_mv = $&mpf_margin_mv"
echo "mprd_margin_mv = $&mprd_margin_mv"
echo "mpr_margin_mv = $&mpr_margin_mv"
echo "mdt_margin_mv = $&mdt_margin_mv"
echo "mdf_margin_mv = $&mdf_margin_mv"
echo "mr_margin_mv = $&mr_margin_mv"
echo "mpr_ua = $&mpr_ua"
echo "vg_v = $&vg_v"
echo "tail_v = $&tail_v"
echo "mt_gds_ms = $&mt_gds_ms"
echo "m1_gm_ms = $&m1_gm_ms"
echo "m2_gm_ms = $&m2_gm_ms"
echo "ms1_gds_ms = $&ms1_gds_ms"
echo "mixer_pair_ma = $&mix_pair_ma"
.endc
.end
