headroom: VDS - VDSAT of every biased device over the two-tone IM3 waveform
.include benches/section.spice

* The stimulus and the level setting are those of the im3 bench, so the devices see the
* waveform of the IM3 figure. Device names follow the schematic, so run it with --schematic
* once the core is extracted.
.param amplitude_low=10m amplitude_high=10m
.option reltol=1e-5 vntol=1e-7

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vlow_i diff_i high_i dc 0 ac 1 0 sin(0 {amplitude_low} 3.8e6 0 0 0)
vhigh_i high_i 0 dc 0 sin(0 {amplitude_high} 4.2e6 0 0 0)
vlow_q diff_q high_q dc 0 ac 1 -90 sin(0 {amplitude_low} 3.8e6 0 0 -90)
vhigh_q high_q 0 dc 0 sin(0 {amplitude_high} 4.2e6 0 0 -90)
xbench diff_i diff_q enable 0 outp outn vdd 0 section

.save v(outp) v(outn) v(xbench.xdut.sum_p) v(xbench.xdut.sum_n)

* SUMMER
.save @m.xbench.xdut.xcore.xsummer.xtail_i_1.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_i_1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_i_2.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_i_2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_i_3.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_i_3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_i_4.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_i_4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_i_5.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_i_5.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_i_6.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_i_6.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_i_7.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_i_7.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_i_8.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_i_8.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_q_1.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_q_1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_q_2.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_q_2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_q_3.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_q_3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_q_4.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_q_4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_q_5.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_q_5.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_q_6.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_q_6.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_q_7.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_q_7.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xtail_q_8.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xcore.xsummer.xtail_q_8.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xpair_i_p_a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xcore.xsummer.xpair_i_p_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xpair_i_p_b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xcore.xsummer.xpair_i_p_b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xpair_i_n_a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xcore.xsummer.xpair_i_n_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xpair_i_n_b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xcore.xsummer.xpair_i_n_b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xpair_q_p_a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xcore.xsummer.xpair_q_p_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xpair_q_p_b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xcore.xsummer.xpair_q_p_b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xpair_q_n_a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xcore.xsummer.xpair_q_n_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xcore.xsummer.xpair_q_n_b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xcore.xsummer.xpair_q_n_b.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* GM_CELL GM_IN
.save @m.xbench.xdut.xbiquad.xloop.xgm_in.xtail_p.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xgm_in.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_in.xtail_n.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xgm_in.xtail_n.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_in.xload_p.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xgm_in.xload_p.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_in.xload_n.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xgm_in.xload_n.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_in.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xgm_in.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_in.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xgm_in.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* GM_CELL GM_FB
.save @m.xbench.xdut.xbiquad.xloop.xgm_fb.xtail_p.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xgm_fb.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_fb.xtail_n.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xgm_fb.xtail_n.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_fb.xload_p.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xgm_fb.xload_p.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_fb.xload_n.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xgm_fb.xload_n.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_fb.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xgm_fb.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_fb.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xgm_fb.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* GM_CELL GM_2
.save @m.xbench.xdut.xbiquad.xloop.xgm_2.xtail_p.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xgm_2.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_2.xtail_n.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xgm_2.xtail_n.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_2.xload_p.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xgm_2.xload_p.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_2.xload_n.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xgm_2.xload_n.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_2.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xgm_2.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xgm_2.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xgm_2.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* CMFB CMFB_1
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xtail_p.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xtail_n.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xtail_n.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xsense_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xsense_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xsense_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xsense_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xref_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xref_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xref_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xref_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xreplica.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xreplica.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xshift.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xshift.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_1.xsink.msky130_fd_pr__nfet_01v8[vdsat]

* CMFB CMFB_2
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xtail_p.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xtail_n.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xtail_n.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xsense_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xsense_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xsense_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xsense_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xref_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xref_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xref_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xref_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xreplica.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xreplica.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xshift.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xshift.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbiquad.xloop.xcmfb_2.xsink.msky130_fd_pr__nfet_01v8[vdsat]

* BIAS
.save @m.xbench.xdut.xbias.xcore.xref.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xref.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbias.xcore.xk1.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xk1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbias.xcore.xk2.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xk2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbias.xcore.xk3.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xk3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbias.xcore.xk4.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xk4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbias.xcore.xcascode.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xcascode.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbias.xcore.xmirror_a_1.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xmirror_a_1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xbias.xcore.xmirror_b_1.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xmirror_b_1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xbias.xcore.xcn_feed_1.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xcn_feed_1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xbias.xcore.xcn_diode.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xcn_diode.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbias.xcore.xsense.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xsense.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbias.xcore.xstart.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xstart.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbias.xcore.xpullup.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xpullup.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbench.xdut.xbias.xcore.xrep_pair.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbench.xdut.xbias.xcore.xrep_pair.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xbench.xdut.xbias.xcore.xrep_sink_1.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xrep_sink_1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xbench.xdut.xbias.xcore.xrep_sink_2.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xdut.xbias.xcore.xrep_sink_2.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LEVELS FROM THE SMALL-SIGNAL GAIN
ac lin 1 3.8e6 3.8e6
let level_low = 0.1 / abs(v(outp,outn))
ac lin 1 4.2e6 4.2e6
let level_high = 0.1 / abs(v(outp,outn))
let level_low = ac1.level_low
alterparam amplitude_low = $&level_low
alterparam amplitude_high = $&level_high
reset

* ONE RESCALE FROM THE MEASURED TONES
tran 1n 12u 7u 1n
linearize
let vout = v(outp,outn)
let omega_low = 2 * pi * 3.8e6
let omega_high = 2 * pi * 4.2e6
let tone_low = 2 * sqrt(mean(vout * cos(omega_low * time))^2 + mean(vout * sin(omega_low * time))^2)
let tone_high = 2 * sqrt(mean(vout * cos(omega_high * time))^2 + mean(vout * sin(omega_high * time))^2)
let level_low = ac2.level_low * 0.1 / tone_low
let level_high = ac2.level_high * 0.1 / tone_high
alterparam amplitude_low = $&level_low
alterparam amplitude_high = $&level_high
reset

tran 1n 12u 7u 1n
linearize
let vout = v(outp,outn)
let vsum = v(xbench.xdut.sum_p, xbench.xdut.sum_n)
wrdata im3.dat vout vsum
wrdata headroom.dat all
.endc
.end
