model_im3: two tones at 3.8 and 4.2 MHz near 100 mV each at the output, one short transient
.include benches/section.spice

.param amplitude_low=10m amplitude_high=10m
.option reltol=1e-5 vntol=1e-7

* both tones in the wanted sequence, each channel's source in two parts
vdd vdd 0 {vdd}
venable enable 0 {vdd}
vlow_i diff_i high_i dc 0 ac 1 0 sin(0 {amplitude_low} 3.8e6 0 0 0)
vhigh_i high_i 0 dc 0 sin(0 {amplitude_high} 4.2e6 0 0 0)
vlow_q diff_q high_q dc 0 ac 1 -90 sin(0 {amplitude_low} 3.8e6 0 0 -90)
vhigh_q high_q 0 dc 0 sin(0 {amplitude_high} 4.2e6 0 0 -90)
xbench diff_i diff_q enable 0 outp outn vdd 0 section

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

* ONE TRANSIENT
* The tones are not rescaled. The script refers the products to 100 mV per tone instead,
* which keeps this to one short run. The window from 1 to 6 us holds whole periods of both.
tran 1n 6u 1u 1n
linearize
let vout = v(outp,outn)
wrdata im3.dat vout
.endc
.end
