.subckt biquad_loop inp inn outp outn nbias vcm_ref en pg1_drive pg1_load pg2_drive pg2_load sum1_drive sum1_load sum2_drive sum2_load vdd vss

* TRANSCONDUCTORS
xgm_in inp inn outp outn pg1_load nbias vdd vss gm_cell scale=3.1  $ sets the 6 dB peak gain
xgm_fb mid_p mid_n outn outp pg1_load nbias vdd vss gm_cell  $ outputs crossed for negative feedback
xgm_2 outp outn mid_p mid_n pg2_load nbias vdd vss gm_cell

* DAMPING
xrd_p outp damp vss sky130_fd_pr__res_high_po_0p69 l=33.9  $ 33 kOhm differential
xrd_n damp outn vss sky130_fd_pr__res_high_po_0p69 l=33.9

* INTEGRATING CAPACITORS
xc1_p outp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.26 pF beside the 1 pF output load
xc1_n outn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_p mid_p vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34  $ 2.33 pF
xc2_n mid_n vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* COMMON-MODE FEEDBACK
xcmfb_1 outp outn vcm_ref pg1_drive sum1_drive sum1_load nbias en vdd vss cmfb load=3  $ node 1 carries 3.9 times the load current of node 2
xcmfb_2 mid_p mid_n vcm_ref pg2_drive sum2_drive sum2_load nbias en vdd vss cmfb

.ends biquad_loop

.subckt biquad inp inn outp outn nbias vcm_ref en vdd vss
xloop inp inn outp outn nbias vcm_ref en pg1 pg1 pg2 pg2 sum1 sum1 sum2 sum2 vdd vss biquad_loop
.ends biquad
