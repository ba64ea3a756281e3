mode_change: a change of wide in each direction, the incoming channel's nodes starting at vss
.include benches/section.spice
.csparam tone_narrow={tone_narrow}
.csparam tone_wide={tone_wide}
.csparam step_narrow={step_narrow}
.csparam step_wide={step_wide}

* Every node starts at vss (uic) as vdd and enable ramp up over 1 us. The outgoing channel then
* runs for 4 us, and wide changes at 5 us, so the incoming channel has never been driven. The dc
* values are for the .ac of the incoming mode.
.param tone_narrow=4e6 tone_wide=50e6 step_narrow=1n step_wide=0.2n
.param incoming=1 tone=50e6 amplitude=10m

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
venable enable 0 dc {vdd} pwl(0 0 1u {vdd})
vwide wide 0 dc {incoming * vdd} pwl(0 0 1u {(1 - incoming) * vdd} 5u {(1 - incoming) * vdd} 5.001u {incoming * vdd})
vtone_i diff_i 0 dc 0 ac 1 0 sin(0 {amplitude} {tone} 0 0 0)
vtone_q diff_q 0 dc 0 ac 1 -90 sin(0 {amplitude} {tone} 0 0 -90)
xbench diff_i diff_q enable wide outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* WIDE CHANNEL COMING IN
ac lin 1 $&tone_wide $&tone_wide
let level = 0.1 / abs(v(outp,outn))
let amplitude = abs(v(outp,outn)) * level
wrdata mode_wide_ac.dat amplitude
alterparam amplitude = $&level
reset
tran $&step_wide 11u 0 $&step_wide uic
linearize
let vout = v(outp,outn)
let vcm = (v(outp) + v(outn)) / 2
let trigger = v(wide)
wrdata mode_wide.dat vout vcm trigger

* NARROW CHANNEL COMING IN
alterparam incoming = 0
alterparam tone = $&tone_narrow
alterparam amplitude = 10m
reset
ac lin 1 $&tone_narrow $&tone_narrow
let level = 0.1 / abs(v(outp,outn))
let amplitude = abs(v(outp,outn)) * level
wrdata mode_narrow_ac.dat amplitude
alterparam amplitude = $&level
reset
tran $&step_narrow 11u 0 $&step_narrow uic
linearize
let vout = v(outp,outn)
let vcm = (v(outp) + v(outn)) / 2
let trigger = v(vdd) - v(wide)
wrdata mode_narrow.dat vout vcm trigger
.endc
.end
