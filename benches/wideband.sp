wesplit wideband: gain, balance, match and noise from 0.5 to 6 GHz
* ------------------------------------------------------------------------------
* wideband.sp
* Wideband ac, sp and noise sweeps
* ------------------------------------------------------------------------------

.include benches/fixture.spice

* ==============================================================================
* Supply and enable
* ==============================================================================
VDD   vdd   0 {vdd}
VEN   en    0 {vdd}

* ==============================================================================
* 50 ohm source
* ==============================================================================
* Noiseless, so inoise holds the balun's added noise alone
VS src   0 dc 0 ac 1
RS src rf_in 50 noisy=0

* ==============================================================================
* Ports
* ==============================================================================
* ngspice's .sp needs two ports. Port 2 ends in its own 50 ohm resistor,
* apart from the balun. Port 1 hangs on 1e15 ohm while the ac and noise
* sweeps run, and the control block swaps it with RS before the sp sweeps,
* so each sweep sees the balun as its own bench does. The 1 uohm then left
* in series with the port changes S11 by about 1e-8.
VP1 port  0 dc 0 ac 1 portnum 1 z0 50
RP1 port  rf_in 1e15 noisy=0
VP2 dummy 0 dc 0 ac 0 portnum 2 z0 50
RP2 dummy 0 50

.control
set wr_singlescale
set wr_vecnames

* ac spreads its log points to end on the stop frequency, while noise and sp
* step 40 a decade from the start and stop short of it. The stop is therefore
* set on that grid, at its first point above 6 GHz, so the three analyses
* share every point. Each log sweep is followed by the benches' own band
* sweep, because the log points miss 2.40, 2.44 and 2.48 GHz.

* gain and balance
ac dec 40 0.5e9 6.2946271e9
wrdata ac_wide.txt v(out_p) v(out_n) v(rf_in)
let wide_points = length(frequency)
print wide_points
ac lin 81 2.40e9 2.48e9
wrdata ac_band.txt v(out_p) v(out_n) v(rf_in)
let band_points = length(frequency)
print band_points

* noise, each spectrum a plot before its integrated noise
noise v(out_p,out_n) VS dec 40 0.5e9 6.2946271e9
setplot previous
wrdata noise_wide.txt inoise_spectrum onoise_spectrum
noise v(out_p,out_n) VS lin 81 2.40e9 2.48e9
setplot previous
wrdata noise_band.txt inoise_spectrum onoise_spectrum

* input match
alter RS resistance = 1e15
alter RP1 resistance = 1e-6
sp dec 40 0.5e9 6.2946271e9
* wrs2p stops with 'No Rbase vector given' unless this exists
let Rbase = 50
wrs2p sp_wide.s2p
sp lin 81 2.40e9 2.48e9
let Rbase = 50
wrs2p sp_band.s2p
.endc
.end
