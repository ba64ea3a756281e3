wake_wide: 50 MHz tone through the section with wide high as enable rises at 1 us
.param wide_level=1 tone=50e6 time_step=0.2n
.include benches/bodies/wake.spice
.end
