gain: gain from one channel's source voltage with quadrature drive, 3 to 5 MHz
.param wide_level=0 band_start=3e6 band_stop=5e6
.include benches/bodies/gain.spice
.end
