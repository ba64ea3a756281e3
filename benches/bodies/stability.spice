* Loop gain of each common-mode and replica-follower loop of the channel's biquad and of the
* constant-gm loop, by Tian's method
.include benches/blocks.spice
.include benches/open_loops.spice
.include cells/cutwater_image.spice
.csparam mode_wide={wide_level}

* Every loop is opened at a port pair that the wrappers join: int1 and int2 between each cmfb
* output and the pfet-load gates, rep1 and rep2 at each cmfb's follower gate, bias at the
* mirror gates of the reference. Run 1 drives the series source (voltage_LOOP), run 2 the
* shunt source (current_LOOP), and the other loops stay closed.
.param voltage_int1=0 current_int1=0 voltage_int2=0 current_int2=0
.param voltage_rep1=0 current_rep1=0 voltage_rep2=0 current_rep2=0
.param voltage_wide_int1=0 current_wide_int1=0 voltage_wide_int2=0 current_wide_int2=0
.param voltage_wide_rep1=0 current_wide_rep1=0 voltage_wide_rep2=0 current_wide_rep2=0
.param voltage_bias=0 current_bias=0

vdd vdd 0 {vdd}
vbias vdd vdd_bias 0
venable enable 0 {vdd}
vwide wide 0 {wide_level * vdd}
vdiff_i diff_i 0 0
vdiff_q diff_q 0 0
xbench diff_i diff_q enable wide outp outn vdd 0 section
vjoin_inject bias_inject bias_drive 0

* LOOP BREAKS
vinject_int1 int1_load int1_drive dc 0 ac {voltage_int1}
iinject_int1 0 int1_drive dc 0 ac {current_int1}
vinject_int2 int2_load int2_drive dc 0 ac {voltage_int2}
iinject_int2 0 int2_drive dc 0 ac {current_int2}
vinject_rep1 rep1_load rep1_drive dc 0 ac {voltage_rep1}
iinject_rep1 0 rep1_drive dc 0 ac {current_rep1}
vinject_rep2 rep2_load rep2_drive dc 0 ac {voltage_rep2}
iinject_rep2 0 rep2_drive dc 0 ac {current_rep2}
vinject_wide_int1 wide_int1_load wide_int1_drive dc 0 ac {voltage_wide_int1}
iinject_wide_int1 0 wide_int1_drive dc 0 ac {current_wide_int1}
vinject_wide_int2 wide_int2_load wide_int2_drive dc 0 ac {voltage_wide_int2}
iinject_wide_int2 0 wide_int2_drive dc 0 ac {current_wide_int2}
vinject_wide_rep1 wide_rep1_load wide_rep1_drive dc 0 ac {voltage_wide_rep1}
iinject_wide_rep1 0 wide_rep1_drive dc 0 ac {current_wide_rep1}
vinject_wide_rep2 wide_rep2_load wide_rep2_drive dc 0 ac {voltage_wide_rep2}
iinject_wide_rep2 0 wide_rep2_drive dc 0 ac {current_wide_rep2}
vinject_bias bias_load bias_drive dc 0 ac {voltage_bias}
iinject_bias 0 bias_drive dc 0 ac {current_bias}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

if mode_wide > 0.5
  set loops = ( wide_int1 wide_int2 wide_rep1 wide_rep2 bias )
else
  set loops = ( int1 int2 rep1 rep2 bias )
end
foreach loop $loops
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
