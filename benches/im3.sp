im3: two tones at 3.8 and 4.2 MHz, each 100 mV peak differential at the output
.include benches/fixture.spice
.include cells/core.spice
.include cells/biquad_loop.spice
.include cells/biquad.spice
.include cells/bias_core.spice
.include cells/bias.spice
.include cells/cutwater_image.spice

.param amplitude_low=10m amplitude_high=10m
.option reltol=1e-5 vntol=1e-7

* both tones in the wanted sequence, each channel's source in two parts
vdd vdd 0 {vdd}
venable enable 0 {vdd}
vlow_i diff_i high_i dc 0 ac 1 0 sin(0 {amplitude_low} 3.8e6 0 0 0)
vhigh_i high_i 0 dc 0 sin(0 {amplitude_high} 4.2e6 0 0 0)
vlow_q diff_q high_q dc 0 ac 1 -90 sin(0 {amplitude_low} 3.8e6 0 0 -90)
vhigh_q high_q 0 dc 0 sin(0 {amplitude_high} 4.2e6 0 0 -90)
xbench diff_i diff_q enable outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LEVELS FROM THE SMALL-SIGNAL GAIN
ac lin 1 3.8e6 3.8e6
let level_low = 0.1 / abs(v(outp,outn))
ac lin 1 4.2e6 4.2e6
let level_high = 0.1 / abs(v(outp,outn))
let level_low = ac1.level_low
alterparam amplitude_low = $&level_low
alterparam amplitude_high = $&level_high
reset

* ONE RESCALE FROM THE MEASURED TONES
* The window from 7 to 12 us holds whole periods of both tones.
tran 1n 12u 7u 1n
linearize
let vout = v(outp,outn)
let omega_low = 2 * pi * 3.8e6
let omega_high = 2 * pi * 4.2e6
let tone_low = 2 * sqrt(mean(vout * cos(omega_low * time))^2 + mean(vout * sin(omega_low * time))^2)
let tone_high = 2 * sqrt(mean(vout * cos(omega_high * time))^2 + mean(vout * sin(omega_high * time))^2)
let level_low = ac2.level_low * 0.1 / tone_low
let level_high = ac2.level_high * 0.1 / tone_high
alterparam amplitude_low = $&level_low
alterparam amplitude_high = $&level_high
reset

tran 1n 12u 7u 1n
linearize
let vout = v(outp,outn)
let vsum = v(xbench.xdut.sum_p, xbench.xdut.sum_n)
wrdata im3.dat vout vsum
.endc
.end
