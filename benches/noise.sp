noise: input noise at 4 MHz referred to each channel's own source
.param wide_level=0 band_start=3e6 band_stop=5e6 summary=0
.include benches/bodies/noise.spice
.end
