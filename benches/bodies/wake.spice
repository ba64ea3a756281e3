* A tone in the channel's band through the section as enable rises at 1 us
.include benches/section.spice
.csparam tone={tone}
.csparam time_step={time_step}

.param enable_start={vdd} amplitude=10m

vdd vdd 0 {vdd}
venable enable 0 pwl(0 {enable_start} 1u {enable_start} 1.001u {vdd})
vwide wide 0 {wide_level * vdd}
vtone_i diff_i 0 dc 0 ac 1 0 sin(0 {amplitude} {tone} 0 0 0)
vtone_q diff_q 0 dc 0 ac 1 -90 sin(0 {amplitude} {tone} 0 0 -90)
xbench diff_i diff_q enable wide outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* EXPECTED AMPLITUDE, SECTION ON
ac lin 1 $&tone $&tone
let level = 0.1 / abs(v(outp,outn))
let amplitude = abs(v(outp,outn)) * level
wrdata wake_ac.dat amplitude

* WAKE FROM POWER-DOWN
alterparam amplitude = $&level
alterparam enable_start = 0
reset
tran $&time_step 11u 0 $&time_step
linearize
let vout = v(outp,outn)
let vcm = (v(outp) + v(outn)) / 2
let enable = v(enable)
wrdata wake.dat vout vcm enable
.endc
