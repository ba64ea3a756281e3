.subckt bias enable en enb nbias vcm_ref pgate vdd vss
xcore enable en enb nbias vcm_ref pgate pgate pgate vdd vss bias_core
cwire_join pgate vss 10f  $ the join of the mirror gate and the start-up drain, until drawn
.ends bias
