.subckt bias enable en enb nbias vcm_ref vdd vss
xcore enable en enb nbias vcm_ref loop loop loop vdd vss bias_core
.ends bias
