sweep_mixer: image rejection from 3 to 5 MHz with mixer gain and phase error on the Q channel
.include benches/section.spice

* Q lags I for the wanted sequence (-1) and leads it for the image (+1). The mixer's Q LO error
* moves Q to -90+phi for the wanted tone and to +90-phi for the image, and its gain error sets Q
* to 10^(e/20) times I in both.
.param gain_error_db=0 phase_error_deg=0 sequence=-1

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vdiff_i diff_i 0 dc 0 ac 1 0
vdiff_q diff_q 0 dc 0 ac {pow(10, gain_error_db / 20)} {sequence * (90 - phase_error_deg)}
xbench diff_i diff_q enable 0 outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 201 3e6 5e6
let wanted = abs(v(outp,outn))
alterparam sequence=1
reset
ac lin 201 3e6 5e6
let image = abs(v(outp,outn))
let wanted = ac1.wanted
wrdata irr.dat wanted image
.endc
.end
