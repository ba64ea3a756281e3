* Two tones in the wanted sequence, each 100 mV peak differential at the output
.include benches/section.spice
.csparam tone_low={tone_low}
.csparam tone_high={tone_high}
.csparam time_step={time_step}
.csparam window_start={window_start}
.csparam window_stop={window_stop}
.csparam mode_wide={wide_level}

.param amplitude_low=10m amplitude_high=10m
.option reltol=1e-5 vntol=1e-7

* each channel's source in two parts
vdd vdd 0 {vdd}
venable enable 0 {vdd}
vwide wide 0 {wide_level * vdd}
vlow_i diff_i high_i dc 0 ac 1 0 sin(0 {amplitude_low} {tone_low} 0 0 0)
vhigh_i high_i 0 dc 0 sin(0 {amplitude_high} {tone_high} 0 0 0)
vlow_q diff_q high_q dc 0 ac 1 -90 sin(0 {amplitude_low} {tone_low} 0 0 -90)
vhigh_q high_q 0 dc 0 sin(0 {amplitude_high} {tone_high} 0 0 -90)
xbench diff_i diff_q enable wide outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LEVELS FROM THE SMALL-SIGNAL GAIN
ac lin 1 $&tone_low $&tone_low
let level_low = 0.1 / abs(v(outp,outn))
ac lin 1 $&tone_high $&tone_high
let level_high = 0.1 / abs(v(outp,outn))
let level_low = ac1.level_low
alterparam amplitude_low = $&level_low
alterparam amplitude_high = $&level_high
reset

* ONE RESCALE FROM THE MEASURED TONES
* The window holds whole periods of both tones.
tran $&time_step $&window_stop $&window_start $&time_step
linearize
let vout = v(outp,outn)
let omega_low = 2 * pi * tone_low
let omega_high = 2 * pi * tone_high
let tone_low_out = 2 * sqrt(mean(vout * cos(omega_low * time))^2 + mean(vout * sin(omega_low * time))^2)
let tone_high_out = 2 * sqrt(mean(vout * cos(omega_high * time))^2 + mean(vout * sin(omega_high * time))^2)
let level_low = ac2.level_low * 0.1 / tone_low_out
let level_high = ac2.level_high * 0.1 / tone_high_out
alterparam amplitude_low = $&level_low
alterparam amplitude_high = $&level_high
reset

tran $&time_step $&window_stop $&window_start $&time_step
linearize
let vout = v(outp,outn)
if mode_wide > 0.5
  let vsum = v(xbench.xdut.wide_sum_p, xbench.xdut.wide_sum_n)
else
  let vsum = v(xbench.xdut.sum_p, xbench.xdut.sum_n)
end
wrdata im3.dat vout vsum
.endc
