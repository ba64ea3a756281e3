irr_wide: image rejection from 40 to 60 MHz with wide high, wanted and image sequences
.param wide_level=1 band_start=40e6 band_stop=60e6
.include benches/bodies/irr.spice
.end
