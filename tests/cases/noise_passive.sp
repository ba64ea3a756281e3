noise of the polyphase network alone behind the mixer source
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @ROOT@/benches/fixture.spice
.include @ROOT@/cells/polyphase.spice
.option sparse

* I plus Q summed by ideal amplifiers standing in for the summer
vdiff_i diff_i 0 dc 0 ac 1
vdiff_q diff_q 0 dc 0 ac 1
xsource diff_i diff_q inp_i inn_i inp_q inn_q 0 mixer_source
xpolyphase inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q 0 polyphase
esum_i sum mid outp_i outn_i 1
esum_q mid 0 outp_q outn_q 1
rload sum 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* EACH CHANNEL ALONE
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

* BOTH SEQUENCES
* Q lags I for the wanted sequence and leads it for the image. These gains are for the test alone.
alter vdiff_q acphase=-90
ac lin 201 3e6 5e6
let wanted = abs(v(sum))
alter vdiff_q acphase=90
ac lin 201 3e6 5e6
let image = abs(v(sum))
let wanted = ac3.wanted
wrdata noise_sequences.dat wanted image

* OUTPUT DENSITY
noise v(sum) vdiff_i lin 201 3e6 5e6
setplot previous
let onoise = onoise_spectrum
wrdata noise.dat onoise
.endc
.end
