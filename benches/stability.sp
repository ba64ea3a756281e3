stability: loop gain of the 4 MHz biquad's common-mode and replica-follower loops and of the constant-gm loop, by Tian's method
.param wide_level=0
.include benches/bodies/stability.spice
.end
