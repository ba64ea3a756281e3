noise_wide: input noise at 50 MHz with wide high, referred to each channel's own source
.param wide_level=1 band_start=40e6 band_stop=60e6 summary=0
.include benches/bodies/noise.spice
.end
