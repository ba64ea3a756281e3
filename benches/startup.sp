startup: constant-gm reference from the all-off state, five ways in, against a reference with the start-up cut off
.include benches/blocks.spice
.include benches/open_loops.spice
.include cells/cutwater_image.spice

* vdd ramps from supply_start*vdd over ramp, enable from enable_start*vdd over enable_rise,
* and enable dips to glitch_level*vdd for 20 ns at glitch_at; wide rises at mode_at
.param supply_start=1 ramp=1n enable_start=0 enable_rise=1n glitch_at=50u glitch_level=1 mode_at=50u
.param cut=1m kick=0

* trapezoidal integration rings on the ammeter currents, so gear is used
.option method=gear

vsupply vdd 0 pwl(0 {supply_start * vdd} 1u {supply_start * vdd} {1u + ramp} {vdd})
venable enable_drive 0 pwl(0 {enable_start * vdd} 1u {enable_start * vdd} {1u + enable_rise} {vdd}
+ {glitch_at} {vdd} {glitch_at + 1n} {glitch_level * vdd} {glitch_at + 21n} {glitch_level * vdd} {glitch_at + 22n} {vdd})
vwide wide 0 pwl(0 0 {mode_at} 0 {mode_at + 1n} {vdd})

* bias with its start-up path through an ammeter, the rest of the section as its load
vbias vdd vdd_bias 0
vstartup bias_drive startup_path 0
rcut startup_path bias_inject {cut}
ikick bias_drive 0 pwl(0 0 1.2u 0 1.21u {kick} 1.4u {kick} 1.41u 0)
vjoin_bias bias_load bias_drive 0
vdiff_i diff_i 0 0
vdiff_q diff_q 0 0
xbench diff_i diff_q enable_drive wide outp outn vdd 0 section

* LOOP JOINS
vjoin_int1 int1_load int1_drive 0
vjoin_int2 int2_load int2_drive 0
vjoin_rep1 rep1_load rep1_drive 0
vjoin_rep2 rep2_load rep2_drive 0
vjoin_wide_int1 wide_int1_load wide_int1_drive 0
vjoin_wide_int2 wide_int2_load wide_int2_drive 0
vjoin_wide_rep1 wide_rep1_load wide_rep1_drive 0
vjoin_wide_rep2 wide_rep2_load wide_rep2_drive 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* REFERENCE, START-UP CUT OFF AND THE LOOP KICKED ONCE AFTER ENABLE
* The kick is 30 uA because 10 uA for 0.2 us left the loop creeping up for 5 us at ss_cold,
* with every tail of the section on nbias, and the reference was read before it settled.
alterparam cut=1e12
alterparam kick=30u
reset
tran 1n 6u 0 2n
linearize
let ibias = i(vbias)
wrdata startup_ref.dat ibias

* ENABLE EDGE
alterparam cut=1m
alterparam kick=0
reset
tran 1n 6u 0 2n
linearize
let ibias = i(vbias)
let isu = i(vstartup)
let trigger = v(xbench.enable)
wrdata startup_enable.dat ibias isu trigger

* SUPPLY RAMPS WITH ENABLE FOLLOWING VDD
alterparam supply_start=0
alterparam ramp=1u
alterparam enable_rise=1u
reset
tran 1n 7u 0 2n
linearize
let ibias = i(vbias)
let isu = i(vstartup)
let trigger = v(vdd)
wrdata startup_ramp1.dat ibias isu trigger

alterparam ramp=20u
alterparam enable_rise=20u
reset
tran 2n 26u 0 4n
linearize
let ibias = i(vbias)
let isu = i(vstartup)
let trigger = v(vdd)
wrdata startup_ramp20.dat ibias isu trigger

* 20 NS ENABLE GLITCH FROM THE RUNNING STATE
alterparam supply_start=1
alterparam enable_start=1
alterparam ramp=1n
alterparam enable_rise=1n
alterparam glitch_at=3u
alterparam glitch_level=0
reset
tran 1n 8u 0 2n
linearize
let ibias = i(vbias)
let isu = i(vstartup)
let trigger = v(xbench.enable)
wrdata startup_glitch.dat ibias isu trigger

* MODE TOGGLE FROM THE RUNNING STATE
* The tail lines hang from mirror branches of their own, so the reference must ride through.
alterparam glitch_at=50u
alterparam glitch_level=1
alterparam mode_at=3u
reset
tran 1n 8u 0 2n
linearize
let ibias = i(vbias)
let isu = i(vstartup)
let trigger = v(wide)
wrdata startup_mode.dat ibias isu trigger
.endc
.end
