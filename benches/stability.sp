stability: loop gain of the biquad's common-mode and replica-follower loops and of the constant-gm loop, by Tian's method
.include benches/fixture.spice
.include cells/core.spice
.include cells/biquad_loop.spice
.include cells/biquad.spice
.include cells/bias_core.spice

* Every loop is opened at a port pair that the wrappers join: int1 and int2 between each cmfb
* output and the pfet-load gates, rep1 and rep2 at each cmfb's follower gate, bias at the
* mirror gates of the reference. Run 1 drives the series source (voltage_LOOP), run 2 the
* shunt source (current_LOOP), and the other loops stay closed.
.param voltage_int1=0 current_int1=0 voltage_int2=0 current_int2=0
.param voltage_rep1=0 current_rep1=0 voltage_rep2=0 current_rep2=0
.param voltage_bias=0 current_bias=0

vdd vdd 0 {vdd}
venable enable_drive 0 {vdd}
renable enable_drive enable 1k
vdiff_i diff_i 0 0
vdiff_q diff_q 0 0
xsource diff_i diff_q inp_i inn_i inp_q inn_q 0 mixer_source
xbias enable en enb nbias vcm_ref bias_drive bias_drive bias_load vdd 0 bias_core
xcore inp_i inn_i inp_q inn_q sum_p sum_n nbias vdd 0 core
xbiquad sum_p sum_n outp outn nbias vcm_ref en int1_drive int1_load int2_drive int2_load
+ rep1_drive rep1_load rep2_drive rep2_load vdd 0 biquad_loop
cload_p outp 0 1p
cload_n outn 0 1p
cwire_sum_p sum_p 0 20f
cwire_sum_n sum_n 0 20f
cwire_nbias nbias 0 60f
cwire_vcm vcm_ref 0 20f

* LOOP BREAKS
vinject_int1 int1_load int1_drive dc 0 ac {voltage_int1}
iinject_int1 0 int1_drive dc 0 ac {current_int1}
vinject_int2 int2_load int2_drive dc 0 ac {voltage_int2}
iinject_int2 0 int2_drive dc 0 ac {current_int2}
vinject_rep1 rep1_load rep1_drive dc 0 ac {voltage_rep1}
iinject_rep1 0 rep1_drive dc 0 ac {current_rep1}
vinject_rep2 rep2_load rep2_drive dc 0 ac {voltage_rep2}
iinject_rep2 0 rep2_drive dc 0 ac {current_rep2}
vinject_bias bias_load bias_drive dc 0 ac {voltage_bias}
iinject_bias 0 bias_drive dc 0 ac {current_bias}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach loop int1 int2 rep1 rep2 bias
  alterparam voltage_$loop=1
  reset
  ac dec 40 1e4 1e10
  set voltage_plot = $curplot
  let voltage_ratio = -v({$loop}_drive) / v({$loop}_load)

  alterparam voltage_$loop=0
  alterparam current_$loop=1
  reset
  ac dec 40 1e4 1e10
  let current_ratio = (1 + i(vinject_$loop)) / (-i(vinject_$loop))
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let return_ratio = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_re = real(return_ratio)
  let loop_im = imag(return_ratio)
  wrdata {$loop}.dat loop_re loop_im
  alterparam current_$loop=0
end
.endc
.end
