model_biquad: biquad driven at its inputs, at two output loads and with two tones
.include cells/biquad_loop.spice
.include cells/biquad.spice
.include cells/bias_core.spice
.include cells/bias.spice

.param input_cm=1.4 load=1p tone_low=0 tone_high=0

* Each input is the common mode plus half of each tone, the two sides in antiphase.
vdd vdd 0 {vdd}
venable enable 0 {vdd}
vcm cm 0 dc {input_cm}
vlow_p inp high_p dc 0 ac 0.5 0 sin(0 {tone_low / 2} 3.8e6 0 0 0)
vhigh_p high_p cm dc 0 sin(0 {tone_high / 2} 4.2e6 0 0 0)
vlow_n inn high_n dc 0 ac 0.5 180 sin(0 {tone_low / 2} 3.8e6 0 0 180)
vhigh_n high_n cm dc 0 sin(0 {tone_high / 2} 4.2e6 0 0 180)
xbias enable en enb nbias vcm_ref pgate vdd 0 bias
xbiquad inp inn outp outn nbias vcm_ref en vdd 0 biquad
cload_p outp 0 {load}
cload_n outn 0 {load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let vdd_level = v(vdd)
let out_cm = (v(outp) + v(outn)) / 2
wrdata biquad_op.dat vdd_level out_cm

* RESPONSE AT TWO LOADS
* The load step separates the node capacitance from the transconductances.
ac lin 56 1e6 12e6
let out_re = real(v(outp,outn))
let out_im = imag(v(outp,outn))
let mid_re = real(v(xbiquad.xloop.mid_p,xbiquad.xloop.mid_n))
let mid_im = imag(v(xbiquad.xloop.mid_p,xbiquad.xloop.mid_n))
let input_re = -real(i(vlow_p) / v(inp,cm))
let input_im = -imag(i(vlow_p) / v(inp,cm))
wrdata biquad_load1.dat out_re out_im mid_re mid_im input_re input_im
let level_low = 0.1 / abs(v(outp,outn)[14])
let level_high = 0.1 / abs(v(outp,outn)[16])
alterparam load=2p
reset
ac lin 56 1e6 12e6
let out_re = real(v(outp,outn))
let out_im = imag(v(outp,outn))
let mid_re = real(v(xbiquad.xloop.mid_p,xbiquad.xloop.mid_n))
let mid_im = imag(v(xbiquad.xloop.mid_p,xbiquad.xloop.mid_n))
wrdata biquad_load2.dat out_re out_im mid_re mid_im

* TWO TONES, ABOUT 100 MV EACH AT THE OUTPUT
* Grid points 14 and 16 are 3.8 and 4.2 MHz. The window from 7 to 12 us holds whole periods of both.
let level_low = ac1.level_low
let level_high = ac1.level_high
alterparam load=1p
alterparam tone_low = $&level_low
alterparam tone_high = $&level_high
reset
tran 1n 12u 7u 1n
linearize
let vout = v(outp,outn)
wrdata biquad_tones.dat vout
.endc
.end
