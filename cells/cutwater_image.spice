.subckt cutwater_image inp_i inn_i inp_q inn_q outp outn enable wide vdd vss

* BIAS AND MODE
* Each channel's tails hang from a line of their own, so switching a channel never touches
* nbias and the constant-gm loop runs on through every mode change.
xbias enable en enb nbias vcm_ref pgate vdd vss bias
xmode en wide en_narrow en_wide narrow_sel wide_sel vdd vss mode
xtails pgate en_narrow en_wide nbias_narrow nbias_wide vdd vss tail_bias

* 4 MHZ CHANNEL
xin_narrow inp_i inn_i inp_q inn_q narrow_ip narrow_in narrow_qp narrow_qn narrow_sel vdd vss input_switch width=40
xcore narrow_ip narrow_in narrow_qp narrow_qn sum_p sum_n nbias_narrow vdd vss core
xbiquad sum_p sum_n narrow_outp narrow_outn nbias_narrow vcm_ref en_narrow vdd vss biquad
xout_narrow narrow_outp narrow_outn outp outn wide_sel vdd output_switch width=20 fingers=2

* 50 MHZ CHANNEL
xin_wide inp_i inn_i inp_q inn_q wide_ip wide_in wide_qp wide_qn wide_sel vdd vss input_switch width=64
xwide_core wide_ip wide_in wide_qp wide_qn wide_sum_p wide_sum_n nbias_wide vdd vss wide_core
xwide_biquad wide_sum_p wide_sum_n wide_outp wide_outn nbias_wide vcm_ref en_wide vdd vss wide_biquad
xout_wide wide_outp wide_outn outp outn narrow_sel vdd output_switch width=100 fingers=10

* WIRE LOADS
* Estimates for the routes between blocks. The summer outputs run from each core to its
* biquad, the bias and mode lines across the whole section, and the pin nets from the
* switches of both channels to the pads.
cwire_sum_p sum_p vss 20f
cwire_sum_n sum_n vss 20f
cwire_wide_sum_p wide_sum_p vss 20f
cwire_wide_sum_n wide_sum_n vss 20f
cwire_nbias nbias vss 20f
cwire_nbias_narrow nbias_narrow vss 60f
cwire_nbias_wide nbias_wide vss 60f
cwire_pgate pgate vss 20f
cwire_vcm vcm_ref vss 30f
cwire_en en vss 15f
cwire_enb enb vss 15f
cwire_en_narrow en_narrow vss 15f
cwire_en_wide en_wide vss 15f
cwire_narrow_sel narrow_sel vss 30f
cwire_wide_sel wide_sel vss 30f
cwire_narrow_outp narrow_outp vss 5f
cwire_narrow_outn narrow_outn vss 5f
cwire_wide_outp wide_outp vss 5f
cwire_wide_outn wide_outn vss 5f
cwire_outp outp vss 10f
cwire_outn outn vss 10f

.ends cutwater_image
