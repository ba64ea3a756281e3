wake: 4 MHz tone through the section as enable rises at 1 us
.include benches/fixture.spice
.include cells/core.spice
.include cells/biquad_loop.spice
.include cells/biquad.spice
.include cells/bias_core.spice
.include cells/bias.spice
.include cells/cutwater_image.spice

.param enable_start={vdd} amplitude=10m

vdd vdd 0 {vdd}
venable enable 0 pwl(0 {enable_start} 1u {enable_start} 1.001u {vdd})
vtone_i diff_i 0 dc 0 ac 1 0 sin(0 {amplitude} 4e6 0 0 0)
vtone_q diff_q 0 dc 0 ac 1 -90 sin(0 {amplitude} 4e6 0 0 -90)
xbench diff_i diff_q enable outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* EXPECTED AMPLITUDE, SECTION ON
ac lin 1 4e6 4e6
let level = 0.1 / abs(v(outp,outn))
let amplitude = abs(v(outp,outn)) * level
wrdata wake_ac.dat amplitude

* WAKE FROM POWER-DOWN
alterparam amplitude = $&level
alterparam enable_start = 0
reset
tran 1n 11u 0 1n
linearize
let vout = v(outp,outn)
let vcm = (v(outp) + v(outn)) / 2
let enable = v(enable)
wrdata wake.dat vout vcm enable
.endc
.end
