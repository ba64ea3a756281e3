model_core: core driven at its pins by both sequences, single channels and an output current
.include cells/core.spice
.include cells/bias_core.spice
.include cells/bias.spice

.param amplitude_i=0.5 amplitude_q=0.5 q_phase=-90 probe=0 tone_low=0 tone_high=0

* Each pin is driven directly, so the pin currents give the network's input admittance. The
* transient offset repeats the 0.9 V, because a source's dc value does not hold in a transient.
vdd vdd 0 {vdd}
venable enable 0 {vdd}
vpin_ip inp_i high_ip dc 0.9 ac {amplitude_i} 0 sin(0.9 {tone_low / 2} 3.8e6 0 0 0)
vpin_in inn_i high_in dc 0.9 ac {amplitude_i} 180 sin(0.9 {tone_low / 2} 3.8e6 0 0 180)
vpin_qp inp_q high_qp dc 0.9 ac {amplitude_q} {q_phase} sin(0.9 {tone_low / 2} 3.8e6 0 0 -90)
vpin_qn inn_q high_qn dc 0.9 ac {amplitude_q} {q_phase + 180} sin(0.9 {tone_low / 2} 3.8e6 0 0 90)
vhigh_ip high_ip 0 dc 0 sin(0 {tone_high / 2} 4.2e6 0 0 0)
vhigh_in high_in 0 dc 0 sin(0 {tone_high / 2} 4.2e6 0 0 180)
vhigh_qp high_qp 0 dc 0 sin(0 {tone_high / 2} 4.2e6 0 0 -90)
vhigh_qn high_qn 0 dc 0 sin(0 {tone_high / 2} 4.2e6 0 0 90)
xbias enable en enb nbias vcm_ref pgate vdd 0 bias
xcore inp_i inn_i inp_q inn_q sum_p sum_n nbias vdd 0 core
iprobe sum_n sum_p dc 0 ac {probe}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let vdd_level = v(vdd)
let sum_cm = (v(sum_p) + v(sum_n)) / 2
wrdata core_op.dat vdd_level sum_cm

* BOTH SEQUENCES, FINE GRID ACROSS BOTH ZEROS
* Currents are into each source's positive pin, so the network draws their negative.
* The admittance is the mean over the four pins.
ac dec 400 1e6 1e7
let out_re = real(v(sum_p,sum_n))
let out_im = imag(v(sum_p,sum_n))
let admittance = -(i(vpin_ip) / v(inp_i) + i(vpin_qp) / v(inp_q) + i(vpin_in) / v(inn_i) + i(vpin_qn) / v(inn_q)) / 4
let pin_re = real(admittance)
let pin_im = imag(admittance)
wrdata core_wanted.dat out_re out_im pin_re pin_im
let level_low = 0.05 / abs(v(sum_p,sum_n)[232])
let level_high = 0.05 / abs(v(sum_p,sum_n)[249])
alterparam q_phase=90
reset
ac dec 400 1e6 1e7
let out_re = real(v(sum_p,sum_n))
let out_im = imag(v(sum_p,sum_n))
let admittance = -(i(vpin_ip) / v(inp_i) + i(vpin_qp) / v(inp_q) + i(vpin_in) / v(inn_i) + i(vpin_qn) / v(inn_q)) / 4
let pin_re = real(admittance)
let pin_im = imag(admittance)
wrdata core_image.dat out_re out_im pin_re pin_im

* ONE CHANNEL AT A TIME, BELOW THE POLYPHASE ZEROS
alterparam q_phase=0
alterparam amplitude_q=0
reset
ac lin 1 10e3 10e3
let out_re = real(v(sum_p,sum_n))
let out_im = imag(v(sum_p,sum_n))
wrdata core_i_only.dat out_re out_im
alterparam amplitude_i=0
alterparam amplitude_q=0.5
reset
ac lin 1 10e3 10e3
let out_re = real(v(sum_p,sum_n))
let out_im = imag(v(sum_p,sum_n))
wrdata core_q_only.dat out_re out_im

* OUTPUT ADMITTANCE, 1 A DIFFERENTIAL INTO THE SUMMER OUTPUTS
alterparam amplitude_q=0
alterparam probe=1
reset
ac lin 1 4e6 4e6
let out_re = real(v(sum_p,sum_n))
let out_im = imag(v(sum_p,sum_n))
wrdata core_output.dat out_re out_im

* TWO TONES, ABOUT 50 MV EACH AT THE SUMMER OUTPUT
* Points 232 and 249 of the wanted sweep are 3.8 and 4.2 MHz within 0.2%. The summer gives about
* 50 mV where the section gives 100 mV. The window from 7 to 12 us holds whole periods of both.
let level_low = ac1.level_low
let level_high = ac1.level_high
alterparam amplitude_i=0
alterparam probe=0
alterparam tone_low = $&level_low
alterparam tone_high = $&level_high
reset
tran 1n 12u 7u 1n
linearize
let vsum = v(sum_p,sum_n)
wrdata core_tones.dat vsum
.endc
.end
