idd: supply current with enable high and the inputs at 0.9 V
.param wide_level=0
.include benches/bodies/idd.spice
.end
