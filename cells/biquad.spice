.subckt biquad inp inn outp outn nbias vcm_ref en vdd vss
xloop inp inn outp outn nbias vcm_ref en pg1 pg1 pg2 pg2 sum1 sum1 sum2 sum2 vdd vss biquad_loop

* JOINS
* Estimates for the short straps between each pair of split ports, until the macro draws them
cwire_pg1 pg1 vss 5f
cwire_pg2 pg2 vss 5f
cwire_sum1 sum1 vss 5f
cwire_sum2 sum2 vss 5f
.ends biquad
