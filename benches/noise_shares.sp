noise_shares: output noise of every device at 4 MHz, for the share of each block
.include benches/section.spice

* KLU gives wrong .noise results
.option sparse

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vdiff_i diff_i 0 dc 0 ac 1
vdiff_q diff_q 0 dc 0 ac 1
xbench diff_i diff_q enable 0 outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* EACH CHANNEL ALONE
alter vdiff_q acmag=0
ac lin 201 3e6 5e6
let gain_i = abs(v(outp,outn))
alter vdiff_q acmag=1
alter vdiff_i acmag=0
ac lin 201 3e6 5e6
let gain_q = abs(v(outp,outn))
let gain_i = ac1.gain_i
wrdata noise_gain.dat gain_i gain_q
alter vdiff_i acmag=1

* A summary every point makes .noise keep each generator's output density.
noise v(outp,outn) vdiff_i lin 201 3e6 5e6 1
* spectra, one plot before the totals
setplot previous
let onoise = onoise_spectrum
wrdata noise.dat onoise
wrdata noise_devices.dat all
.endc
.end
