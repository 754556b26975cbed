wesplit noise: noise figure from .noise
* ------------------------------------------------------------------------------
* noise.sp
* Noise figure against a 290 K source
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
* The source resistor is noiseless here, so inoise holds the balun's added
* noise alone. The post adds the source's own 4kT0R at 290 K, which keeps
* the figure referred to 290 K at the hot and cold corners too.
VS src   0 dc 0 ac 1
RS src rf_in 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(out_p,out_n) VS lin 9 2.40e9 2.48e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
