noise_shares: output noise of every device at 4 MHz, for the share of each block
.param wide_level=0 band_start=3e6 band_stop=5e6 summary=1
.include benches/bodies/noise.spice
.end
