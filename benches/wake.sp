wake: 4 MHz tone through the section as enable rises at 1 us
.param wide_level=0 tone=4e6 time_step=1n
.include benches/bodies/wake.spice
.end
