.subckt cutwater_image inp_i inn_i inp_q inn_q outp outn enable vdd vss

xbias enable en enb nbias vcm_ref vdd vss bias
xcore inp_i inn_i inp_q inn_q sum_p sum_n nbias vdd vss core
xbiquad sum_p sum_n outp outn nbias vcm_ref en vdd vss biquad

* WIRE LOADS
* Estimates for the routes between blocks. The summer outputs run from the
* core to the biquad, the bias lines across the whole section.
cwire_sum_p sum_p vss 20f
cwire_sum_n sum_n vss 20f
cwire_nbias nbias vss 60f
cwire_vcm vcm_ref vss 20f
cwire_en en vss 15f
cwire_enb enb vss 15f
cwire_outp outp vss 10f
cwire_outn outn vss 10f

.ends cutwater_image
