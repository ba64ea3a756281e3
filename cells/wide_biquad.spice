.subckt wide_biquad inp inn outp outn nbias vcm_ref en vdd vss
xloop inp inn outp outn nbias vcm_ref en pg1 pg1 pg2 pg2 sum1 sum1 sum2 sum2 vdd vss wide_biquad_loop
.ends wide_biquad
