blocker_wide: one out-of-channel tone at 25 or 80 MHz with wide high, VDS - VDSAT of the wide channel's biased devices
* The window from 1 to 1.4 us holds 10 periods at 25 MHz and 32 at 80 MHz. Device names follow the
* schematic, so run it with --schematic. The input and output switches and the cmfb
* power-down devices are switches and are left out, as are the bias and the tail lines,
* which carry no signal.
.param wide_level=1 tone_mhz=25 level_mv=100 time_step=0.1n window_start=1u window_stop=1.4u
.include benches/bodies/blocker.spice

* SUMMER
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_1.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_2.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_3.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_4.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_5.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_5.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_6.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_6.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_7.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_7.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_8.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_8.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_9.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_9.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_10.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_10.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_11.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_11.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_12.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_12.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_13.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_13.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_14.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_14.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_15.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_15.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_16.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_16.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_17.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_17.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_18.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_18.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_19.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_19.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_20.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_20.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_21.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_21.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_22.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_22.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_23.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_23.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_24.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_24.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_25.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_25.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_26.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_26.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_27.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_27.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_28.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_28.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_29.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_29.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_30.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_30.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_31.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_31.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_i_32.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_i_32.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_1.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_2.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_3.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_4.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_5.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_5.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_6.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_6.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_7.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_7.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_8.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_8.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_9.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_9.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_10.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_10.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_11.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_11.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_12.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_12.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_13.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_13.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_14.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_14.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_15.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_15.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_16.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_16.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_17.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_17.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_18.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_18.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_19.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_19.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_20.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_20.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_21.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_21.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_22.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_22.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_23.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_23.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_24.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_24.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_25.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_25.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_26.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_26.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_27.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_27.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_28.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_28.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_29.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_29.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_30.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_30.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_31.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_31.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xtail_q_32.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_core.xsummer.xtail_q_32.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xpair_i_p_a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_core.xsummer.xpair_i_p_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xpair_i_p_b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_core.xsummer.xpair_i_p_b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xpair_i_n_a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_core.xsummer.xpair_i_n_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xpair_i_n_b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_core.xsummer.xpair_i_n_b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xpair_q_p_a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_core.xsummer.xpair_q_p_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xpair_q_p_b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_core.xsummer.xpair_q_p_b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xpair_q_n_a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_core.xsummer.xpair_q_n_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_core.xsummer.xpair_q_n_b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_core.xsummer.xpair_q_n_b.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* GM_CELL GM_IN
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_in.xtail_p.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_in.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_in.xtail_n.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_in.xtail_n.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_in.xload_p.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_in.xload_p.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_in.xload_n.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_in.xload_n.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_in.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_in.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_in.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_in.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* GM_CELL GM_FB
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_fb.xtail_p.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_fb.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_fb.xtail_n.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_fb.xtail_n.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_fb.xload_p.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_fb.xload_p.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_fb.xload_n.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_fb.xload_n.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_fb.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_fb.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_fb.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_fb.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* GM_CELL GM_2
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_2.xtail_p.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_2.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_2.xtail_n.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_2.xtail_n.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_2.xload_p.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_2.xload_p.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_2.xload_n.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_2.xload_n.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_2.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_2.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xgm_2.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xgm_2.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* CMFB CMFB_1
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xtail_p.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xtail_n.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xtail_n.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xsense_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xsense_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xsense_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xsense_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xref_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xref_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xref_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xref_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xreplica.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xreplica.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xshift.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xshift.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_1.xsink.msky130_fd_pr__nfet_01v8[vdsat]

* CMFB CMFB_2
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xtail_p.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xtail_n.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xtail_n.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xsense_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xsense_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xsense_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xsense_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xref_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xref_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xref_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xref_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xreplica.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xreplica.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xshift.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xshift.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xwide_biquad.xloop.xcmfb_2.xsink.msky130_fd_pr__nfet_01v8[vdsat]
.end
