core_current: supply current of the core alone (both summer tails) with the section's bias, inputs at 0.9 V
.include benches/fixture.spice
.include cells/core.spice
.include cells/biquad_loop.spice
.include cells/biquad.spice
.include cells/bias_core.spice
.include cells/bias.spice

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vdiff_i diff_i 0 0
vdiff_q diff_q 0 0
xsource diff_i diff_q inp_i inn_i inp_q inn_q 0 mixer_source
xbias enable en enb nbias vcm_ref pgate vdd 0 bias
vsense vdd vdd_core 0
xcore inp_i inn_i inp_q inn_q sum_p sum_n nbias vdd_core 0 core
xbiquad sum_p sum_n outp outn nbias vcm_ref en vdd 0 biquad
cload_p outp 0 1p
cload_n outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 4u
linearize
let idd = i(vsense)
wrdata idd.dat idd
.endc
.end
