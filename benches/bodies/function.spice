* Wanted and image tones together through the whole section, 10 mV per tone on each channel
.include benches/section.spice
.csparam time_step={time_step}
.csparam window_start={window_start}
.csparam window_stop={window_stop}

* Q lags I for the wanted tone and leads it for the image
vdd vdd 0 {vdd}
venable enable 0 {vdd}
vwide wide 0 {wide_level * vdd}
vwanted_i diff_i image_i sin(0 10m {tone_wanted} 0 0 0)
vimage_i image_i 0 sin(0 10m {tone_image} 0 0 0)
vwanted_q diff_q image_q sin(0 10m {tone_wanted} 0 0 -90)
vimage_q image_q 0 sin(0 10m {tone_image} 0 0 90)
xbench diff_i diff_q enable wide outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&time_step $&window_stop $&window_start $&time_step
linearize
let vout = v(outp,outn)
let vin = v(diff_i)
wrdata function.dat vout vin
.endc
