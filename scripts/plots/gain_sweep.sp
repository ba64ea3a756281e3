gain_sweep: gain from one channel's source voltage with quadrature drive, 1 to 10 MHz
.include benches/section.spice

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vdiff_i diff_i 0 dc 0 ac 1 0
vdiff_q diff_q 0 dc 0 ac 1 -90
xbench diff_i diff_q enable 0 outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1e6 10e6
let gain = abs(v(outp,outn))
wrdata gain_sweep.dat gain
.endc
.end
