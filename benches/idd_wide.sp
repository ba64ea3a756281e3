idd_wide: supply current with enable and wide high and the inputs at 0.9 V
.param wide_level=1
.include benches/bodies/idd.spice
.end
