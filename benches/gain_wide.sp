gain_wide: gain from one channel's source voltage with quadrature drive and wide high, 40 to 60 MHz
.param wide_level=1 band_start=40e6 band_stop=60e6
.include benches/bodies/gain.spice
.end
