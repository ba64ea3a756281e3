irr: image rejection from 3 to 5 MHz, wanted and image sequences
.include benches/fixture.spice
.include cells/core.spice
.include cells/biquad_loop.spice
.include cells/biquad.spice
.include cells/bias_core.spice
.include cells/bias.spice
.include cells/cutwater_image.spice

* Q lags I for the wanted sequence and leads it for the image
.param q_phase=-90

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vdiff_i diff_i 0 dc 0 ac 1 0
vdiff_q diff_q 0 dc 0 ac 1 {q_phase}
xbench diff_i diff_q enable outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 201 3e6 5e6
let wanted = abs(v(outp,outn))
alterparam q_phase=90
reset
ac lin 201 3e6 5e6
let image = abs(v(outp,outn))
let wanted = ac1.wanted
wrdata irr.dat wanted image
.endc
.end
