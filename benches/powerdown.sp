powerdown: supply current with enable low and the inputs at 0.9 V, with wide low and high
.include benches/section.spice

.param wide_level=0

vdd vdd 0 {vdd}
venable enable 0 0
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

* The switch gates follow wide alone, so the other state drives other gates.
alterparam wide_level=1
reset
tran 2n 4u
linearize
let idd = -i(vdd)
wrdata idd_wide.dat idd
.endc
.end
