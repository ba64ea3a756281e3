function: wanted tone at 3.5 MHz and image tone at 4.5 MHz through the whole section
.include benches/fixture.spice
.include cells/core.spice
.include cells/biquad_loop.spice
.include cells/biquad.spice
.include cells/bias_core.spice
.include cells/bias.spice
.include cells/cutwater_image.spice

* 10 mV per tone on each channel, Q lagging for the wanted tone and leading for the image
vdd vdd 0 {vdd}
venable enable 0 {vdd}
vwanted_i diff_i image_i sin(0 10m 3.5e6 0 0 0)
vimage_i image_i 0 sin(0 10m 4.5e6 0 0 0)
vwanted_q diff_q image_q sin(0 10m 3.5e6 0 0 -90)
vimage_q image_q 0 sin(0 10m 4.5e6 0 0 90)
xbench diff_i diff_q enable outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 10u 6u 1n
linearize
let vout = v(outp,outn)
let vin = v(diff_i)
wrdata function.dat vout vin
.endc
.end
