im3_wide: two tones at 47.5 and 52.5 MHz with wide high, each 100 mV peak differential at the output
* The window from 0.8 to 1.6 us holds whole periods of both tones.
.param wide_level=1 tone_low=47.5e6 tone_high=52.5e6 time_step=0.1n window_start=0.8u window_stop=1.6u
.include benches/bodies/im3.spice
.end
