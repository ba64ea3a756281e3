* Supply current with enable high and the inputs at 0.9 V
.include benches/section.spice

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vwide wide 0 {wide_level * vdd}
vdiff_i diff_i 0 0
vdiff_q diff_q 0 0
xbench diff_i diff_q enable wide outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 4u
linearize
let idd = -i(vdd)
wrdata idd.dat idd
.endc
