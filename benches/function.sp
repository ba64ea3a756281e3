function: wanted tone at 3.5 MHz and image tone at 4.5 MHz through the whole section
.param wide_level=0 tone_wanted=3.5e6 tone_image=4.5e6 time_step=1n window_start=6u window_stop=10u
.include benches/bodies/function.spice
.end
