noise of the mixer source alone, behind a noiseless network that rotates Q by 90 degrees
.include @ROOT@/benches/fixture.spice
.option sparse

vdiff_i diff_i 0 dc 0 ac 1
vdiff_q diff_q 0 dc 0 ac 1
xsource diff_i diff_q inp_i inn_i inp_q inn_q 0 mixer_source

* ROTATION
* The capacitor current, read by vsense and turned back into a voltage, leads the Q input by
* 90 degrees. Ideal sources and a capacitor add no noise of their own.
eq drive 0 inp_q inn_q @GAIN_Q@
crotate drive sense 40p
vsense sense 0 0
hrotate rotated 0 vsense 1k

* SUM
ei sum mid inp_i inn_i @GAIN_I@
esum mid 0 rotated 0 1
rload sum 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vdiff_q acmag=0
ac lin 201 3e6 5e6
let gain_i = abs(v(sum))
alter vdiff_q acmag=1
alter vdiff_i acmag=0
ac lin 201 3e6 5e6
let gain_q = abs(v(sum))
let gain_i = ac1.gain_i
wrdata noise_gain.dat gain_i gain_q
alter vdiff_i acmag=1
noise v(sum) vdiff_i lin 201 3e6 5e6
setplot previous
let onoise = onoise_spectrum
wrdata noise.dat onoise
.endc
.end
