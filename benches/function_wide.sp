function_wide: wanted tone at 43.75 MHz and image tone at 56.25 MHz through the whole section with wide high
.param wide_level=1 tone_wanted=43.75e6 tone_image=56.25e6 time_step=0.1n window_start=0.64u window_stop=1.6u
.include benches/bodies/function.spice
.end
