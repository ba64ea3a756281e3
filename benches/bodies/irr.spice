* Image rejection over the channel's band, wanted and image sequences
.include benches/section.spice
.csparam band_start={band_start}
.csparam band_stop={band_stop}

* Q lags I for the wanted sequence and leads it for the image
.param q_phase=-90

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vwide wide 0 {wide_level * vdd}
vdiff_i diff_i 0 dc 0 ac 1 0
vdiff_q diff_q 0 dc 0 ac 1 {q_phase}
xbench diff_i diff_q enable wide outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 201 $&band_start $&band_stop
let wanted = abs(v(outp,outn))
alterparam q_phase=90
reset
ac lin 201 $&band_start $&band_stop
let image = abs(v(outp,outn))
let wanted = ac1.wanted
wrdata irr.dat wanted image
.endc
