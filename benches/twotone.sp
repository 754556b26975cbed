wesplit twotone: third-order intermodulation of two in-band tones
* ------------------------------------------------------------------------------
* twotone.sp
* Two equal tones at 2.43 and 2.45 GHz
* ------------------------------------------------------------------------------

.include benches/fixture.spice

* ==============================================================================
* Tone power
* ==============================================================================
* Available power of each tone, swept with --at pin_dbm. tone_dbm only
* copies it, because signoff takes a swept parameter as used only where it
* stands alone in braces.
.param pin_dbm  = -40
.param tone_dbm = {pin_dbm}
.param amp      = {sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}

* ==============================================================================
* Supply and enable
* ==============================================================================
VDD   vdd   0 {vdd}
VEN   en    0 {vdd}

* ==============================================================================
* 50 ohm source
* ==============================================================================
VS1 src  tone dc 0 sin(0 {amp} 2.43e9 0 0 0)
VS2 tone 0    dc 0 sin(0 {amp} 2.45e9 0 0 0)
RS  src  rf_in 50

* ==============================================================================
* Accuracy
* ==============================================================================
* The products lie about 90 dB below the tones at the lowest power.
* reltol is tightened a hundredfold for margin against the numerical floor.
.options reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
set wr_singlescale
set wr_vecnames
save out_p out_n src

* Two adjacent 100 ns windows after 20 ns from the operating point. 100 ns
* holds whole periods of both tones (243, 245) and of both products at 2.41
* and 2.47 GHz (241, 247).
tran 2p 220n 20n 2p
wrdata twotone.txt v(out_p) v(out_n) v(src)
.endc
.end
