powerdown: supply current with enable low and the inputs at 0.9 V
.include benches/fixture.spice
.include cells/core.spice
.include cells/biquad_loop.spice
.include cells/biquad.spice
.include cells/bias_core.spice
.include cells/bias.spice
.include cells/cutwater_image.spice

vdd vdd 0 {vdd}
venable enable 0 0
vdiff_i diff_i 0 0
vdiff_q diff_q 0 0
xbench diff_i diff_q enable outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 4u
linearize
let idd = -i(vdd)
wrdata idd.dat idd
.endc
.end
