sweep_im3: two tones at 3.8 and 4.2 MHz at a set output level per tone
.include benches/section.spice

.param level=0.1 amplitude_low=10m amplitude_high=10m
.option reltol=1e-5 vntol=1e-7

* both tones in the wanted sequence, each channel's source in two parts
vdd vdd 0 {vdd}
venable enable 0 {vdd}
vlow_i diff_i high_i dc 0 ac 1 0 sin(0 {amplitude_low} 3.8e6 0 0 0)
vhigh_i high_i 0 dc 0 sin(0 {amplitude_high} 4.2e6 0 0 0)
vlow_q diff_q high_q dc 0 ac 1 -90 sin(0 {amplitude_low} 3.8e6 0 0 -90)
vhigh_q high_q 0 dc 0 sin(0 {amplitude_high} 4.2e6 0 0 -90)
xbench diff_i diff_q enable 0 outp outn vdd 0 section

* The control block cannot read a parameter, so the level rides on an unconnected node in .ac.
vlevel level_ref 0 dc 0 ac {level}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LEVELS FROM THE SMALL-SIGNAL GAIN
ac lin 1 3.8e6 3.8e6
let level_low = abs(v(level_ref)) / abs(v(outp,outn))
ac lin 1 4.2e6 4.2e6
let target = abs(v(level_ref))
let level_high = target / abs(v(outp,outn))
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
let level_low = ac2.level_low * ac2.target / tone_low
let level_high = ac2.level_high * ac2.target / tone_high
alterparam amplitude_low = $&level_low
alterparam amplitude_high = $&level_high
reset

tran 1n 12u 7u 1n
linearize
let vout = v(outp,outn)
wrdata im3.dat vout
.endc
.end
