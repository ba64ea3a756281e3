im3: two tones at 3.8 and 4.2 MHz, each 100 mV peak differential at the output
* The window from 7 to 12 us holds whole periods of both tones.
.param wide_level=0 tone_low=3.8e6 tone_high=4.2e6 time_step=1n window_start=7u window_stop=12u
.include benches/bodies/im3.spice
.end
