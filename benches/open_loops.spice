* Wrappers that leave each loop of the section open on global nets, so that a loop bench runs the
* whole section through its fixture and breaks or joins every loop itself. Each join carries the
* estimate of the wrapper that it stands in for.
.global int1_drive int1_load int2_drive int2_load rep1_drive rep1_load rep2_drive rep2_load
.global wide_int1_drive wide_int1_load wide_int2_drive wide_int2_load
.global wide_rep1_drive wide_rep1_load wide_rep2_drive wide_rep2_load
.global bias_inject bias_drive bias_load vdd_bias

.subckt biquad inp inn outp outn nbias vcm_ref en vdd vss
xloop inp inn outp outn nbias vcm_ref en int1_drive int1_load int2_drive int2_load
+ rep1_drive rep1_load rep2_drive rep2_load vdd vss biquad_loop
cwire_pg1 int1_load vss 5f
cwire_pg2 int2_load vss 5f
cwire_sum1 rep1_load vss 5f
cwire_sum2 rep2_load vss 5f
.ends biquad

.subckt wide_biquad inp inn outp outn nbias vcm_ref en vdd vss
xloop inp inn outp outn nbias vcm_ref en wide_int1_drive wide_int1_load wide_int2_drive wide_int2_load
+ wide_rep1_drive wide_rep1_load wide_rep2_drive wide_rep2_load vdd vss wide_biquad_loop
cwire_pg1 wide_int1_load vss 5f
cwire_pg2 wide_int2_load vss 5f
cwire_sum1 wide_rep1_load vss 5f
cwire_sum2 wide_rep2_load vss 5f
.ends wide_biquad

* The tail lines hang from the mirror gate, so pgate stays on the load side of the break.
.subckt bias enable en enb nbias vcm_ref pgate vdd vss
xcore enable en enb nbias vcm_ref bias_inject bias_drive bias_load vdd_bias vss bias_core
vtie bias_load pgate 0
cwire_join bias_load vss 10f
.ends bias
