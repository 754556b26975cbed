wesplit compression: input 1 dB compression
* ------------------------------------------------------------------------------
* compression.sp
* Input power steps at 2.44 GHz
* ------------------------------------------------------------------------------

.include benches/fixture.spice

.param amp=10m

* ==============================================================================
* Supply and enable
* ==============================================================================
VDD   vdd   0 {vdd}
VEN   en    0 {vdd}

* ==============================================================================
* 50 ohm source
* ==============================================================================
VS src   0 dc 0 sin(0 {amp} 2.44e9 0 0 0)
RS src rf_in 50

.control
set wr_singlescale
set wr_vecnames
* available power in dBm, stepped by 2.5 dB
foreach dbm -35 -32.5 -30 -27.5 -25 -22.5 -20 -17.5 -15 -12.5 -10 -7.5 -5 -2.5 0
  let emf = sqrt(8*50*1e-3*10^($dbm/10))
  alterparam amp = $&emf
  reset
  tran 2p 22n 12n 4p
  wrdata compression_{$dbm}.txt v(out_p) v(out_n) v(src)
end

* low gain above 0 dBm
* The pad keeps the pair linear past 0 dBm, so in low gain the sweep goes on
* to +10 dBm. The mode is read from the gain_low pin of the last run, which
* leaves the high-gain sweep as it was.
let low_gain = mean(v(gain_low)) gt 0.5*mean(v(vdd))
if low_gain
  foreach dbm 2.5 5 7.5 10
    let emf = sqrt(8*50*1e-3*10^($dbm/10))
    alterparam amp = $&emf
    reset
    tran 2p 22n 12n 4p
    wrdata compression_{$dbm}.txt v(out_p) v(out_n) v(src)
  end
end
.endc
.end
