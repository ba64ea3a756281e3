irr: image rejection from 3 to 5 MHz, wanted and image sequences
.param wide_level=0 band_start=3e6 band_stop=5e6
.include benches/bodies/irr.spice
.end
