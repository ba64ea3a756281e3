stability: loop gain of each common-mode loop of the biquad, by Tian's method
.include benches/fixture.spice
.include cells/core.spice
.include cells/biquad.spice

* Each loop is opened between the cmfb output and the pfet-load gates it drives.
* Run 1 drives the series source (voltage_N), run 2 the shunt source (current_N).
.param voltage_1=0 current_1=0 voltage_2=0 current_2=0

vdd vdd 0 {vdd}
venable enable_drive 0 {vdd}
renable enable_drive enable 1k
vdiff_i diff_i 0 0
vdiff_q diff_q 0 0
xsource diff_i diff_q inp_i inn_i inp_q inn_q 0 mixer_source
xbias enable en enb nbias vcm_ref vdd 0 bias
xcore inp_i inn_i inp_q inn_q sum_p sum_n nbias vdd 0 core
xbiquad sum_p sum_n outp outn nbias vcm_ref en pg1_drive pg1_load pg2_drive pg2_load vdd 0 biquad_loop
vinject_1 pg1_load pg1_drive dc 0 ac {voltage_1}
iinject_1 0 pg1_drive dc 0 ac {current_1}
vinject_2 pg2_load pg2_drive dc 0 ac {voltage_2}
iinject_2 0 pg2_drive dc 0 ac {current_2}
cload_p outp 0 1p
cload_n outn 0 1p
cwire_sum_p sum_p 0 20f
cwire_sum_n sum_n 0 20f
cwire_nbias nbias 0 60f
cwire_vcm vcm_ref 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LOOP 1, OUTPUT NODE
alterparam voltage_1=1
reset
ac dec 40 1e4 1e10
let voltage_ratio = -v(pg1_drive) / v(pg1_load)
alterparam voltage_1=0
alterparam current_1=1
reset
ac dec 40 1e4 1e10
let current_ratio = (1 + i(vinject_1)) / (-i(vinject_1))
let voltage_ratio = ac1.voltage_ratio
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop1.dat loop_re loop_im

* LOOP 2, SECOND INTEGRATOR
alterparam current_1=0
alterparam voltage_2=1
reset
ac dec 40 1e4 1e10
let voltage_ratio = -v(pg2_drive) / v(pg2_load)
alterparam voltage_2=0
alterparam current_2=1
reset
ac dec 40 1e4 1e10
let current_ratio = (1 + i(vinject_2)) / (-i(vinject_2))
let voltage_ratio = ac3.voltage_ratio
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop2.dat loop_re loop_im
.endc
.end
