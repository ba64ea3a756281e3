* Input noise over the channel's band, referred to each channel's own source, and with summary
* set, every generator's output density for the share of each block
.include benches/section.spice
.csparam band_start={band_start}
.csparam band_stop={band_stop}
.csparam summary={summary}

* KLU gives wrong .noise results
.option sparse

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vwide wide 0 {wide_level * vdd}
vdiff_i diff_i 0 dc 0 ac 1
vdiff_q diff_q 0 dc 0 ac 1
xbench diff_i diff_q enable wide outp outn vdd 0 section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* EACH CHANNEL ALONE
alter vdiff_q acmag=0
ac lin 201 $&band_start $&band_stop
let gain_i = abs(v(outp,outn))
alter vdiff_q acmag=1
alter vdiff_i acmag=0
ac lin 201 $&band_start $&band_stop
let gain_q = abs(v(outp,outn))
let gain_i = ac1.gain_i
wrdata noise_gain.dat gain_i gain_q
alter vdiff_i acmag=1

* OUTPUT DENSITY
* A summary every point makes .noise keep each generator's output density.
if summary > 0
  noise v(outp,outn) vdiff_i lin 201 $&band_start $&band_stop 1
else
  noise v(outp,outn) vdiff_i lin 201 $&band_start $&band_stop
end
* spectra, one plot before the totals
setplot previous
let onoise = onoise_spectrum
wrdata noise.dat onoise
if summary > 0
  wrdata noise_devices.dat all
end
.endc
