stability_wide: loop gain of the 50 MHz biquad's common-mode and replica-follower loops and of the constant-gm loop with wide high, by Tian's method
.param wide_level=1
.include benches/bodies/stability.spice
.end
