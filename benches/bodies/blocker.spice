* One out-of-channel tone at the input, at the same peak level on each channel
.include benches/section.spice
.csparam tone={tone_mhz * 1e6}
.csparam time_step={time_step}
.csparam window_start={window_start}
.csparam window_stop={window_stop}

* Q lags I for the wanted sequence (-1) and leads it for the image (+1)
.param sequence=-1
.option reltol=1e-5 vntol=1e-7

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vwide wide 0 {wide_level * vdd}
vdiff_i diff_i 0 dc 0 sin(0 {level_mv * 1e-3} {tone_mhz * 1e6} 0 0 0)
vdiff_q diff_q 0 dc 0 sin(0 {level_mv * 1e-3} {tone_mhz * 1e6} 0 0 {sequence * 90})
xbench diff_i diff_q enable wide outp outn vdd 0 section
.save v(outp) v(outn) v(diff_i)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The tone starts with the run. The window opens after the loops have settled and holds
* whole periods of the tone.
tran $&time_step $&window_stop $&window_start $&time_step
linearize
let vout = v(outp,outn)
let vin = v(diff_i)
let frequency = 0 * vin + tone
wrdata blocker.dat vin vout frequency
wrdata blocker_devices.dat all
.endc
