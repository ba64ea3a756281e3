gain: gain from one channel's source voltage with quadrature drive, 3 to 5 MHz
.include benches/fixture.spice
.include cells/core.spice
.include cells/biquad_loop.spice
.include cells/biquad.spice
.include cells/bias_core.spice
.include cells/bias.spice
.include cells/cutwater_image.spice

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vdiff_i diff_i 0 dc 0 ac 1 0
vdiff_q diff_q 0 dc 0 ac 1 -90
xbench diff_i diff_q enable outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 201 3e6 5e6
let gain = abs(v(outp,outn))
wrdata gain.dat gain
.endc
.end
