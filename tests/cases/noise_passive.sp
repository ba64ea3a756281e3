noise normalisation on the polyphase network alone
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @ROOT@/benches/fixture.spice
.include @ROOT@/cells/polyphase.spice
.option sparse

* I plus Q summed by ideal amplifiers standing in for the summer
vdiff_i diff_i 0 dc 0 ac 1 0
vdiff_q diff_q 0 dc 0 ac 1 -90
xsource diff_i diff_q inp_i inn_i inp_q inn_q 0 mixer_source
xpolyphase inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q 0 polyphase
esum_i sum mid outp_i outn_i 1
esum_q mid 0 outp_q outn_q 1
rload sum 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 201 3e6 5e6
let gain = abs(v(sum))
wrdata noise_gain.dat gain
noise v(sum) vdiff_i lin 201 3e6 5e6
setplot noise1
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata noise.dat onoise inoise
.endc
.end
