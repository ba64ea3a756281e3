noise_shares_wide: output noise of every device at 50 MHz with wide high, for the share of each block
.param wide_level=1 band_start=40e6 band_stop=60e6 summary=1
.include benches/bodies/noise.spice
.end
