* Gain over the channel's band from one channel's source voltage with quadrature drive
.include benches/section.spice
.csparam band_start={band_start}
.csparam band_stop={band_stop}

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vwide wide 0 {wide_level * vdd}
vdiff_i diff_i 0 dc 0 ac 1 0
vdiff_q diff_q 0 dc 0 ac 1 -90
xbench diff_i diff_q enable wide outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 201 $&band_start $&band_stop
let gain = abs(v(outp,outn))
wrdata gain.dat gain
.endc
