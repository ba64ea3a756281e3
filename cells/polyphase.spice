.subckt polyphase inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q vss

* STAGE 1, ZERO AT 5.625 MHZ
* The higher zero comes first, on the lower resistor. Rejection does not depend on the order
* of the stages, and this order gives less noise and 0.3 dB more gain behind the 4 kOhm source.
* 12 kOhm as two 6 kOhm units. Every unit of both stages is drawn 1.5% short of 6 kOhm
* (24.47 against 24.85 um), because the wires and vias of the drawn core add about that
* much to each string. The length centres the worst rejection at the two passives crossings
* on an rc extraction of the core.
xr1_ip_a inp_i  r1_ip  vss sky130_fd_pr__res_high_po_1p41 l=24.47  $ re-centred on the rc extraction
xr1_ip_b r1_ip  mid_ip vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr1_qp_a inp_q  r1_qp  vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr1_qp_b r1_qp  mid_qp vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr1_in_a inn_i  r1_in  vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr1_in_b r1_in  mid_in vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr1_qn_a inn_q  r1_qn  vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr1_qn_b r1_qn  mid_qn vss sky130_fd_pr__res_high_po_1p41 l=24.47

* 2.35 pF as four 0.588 pF units
* Each output takes its capacitor from the input that lags it by 90 degrees
* for the wanted signal (phases I+ Q+ I- Q-). The opposite rotation moves the
* zero onto the wanted sequence. Top plate c0 faces the input in every phase.
xc1_ip_a inp_q mid_ip sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0  $ zero near 5.6 MHz on 12 kOhm
xc1_ip_b inp_q mid_ip sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
xc1_ip_c inp_q mid_ip sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
xc1_ip_d inp_q mid_ip sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
xc1_qp_a inn_i mid_qp sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
xc1_qp_b inn_i mid_qp sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
xc1_qp_c inn_i mid_qp sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
xc1_qp_d inn_i mid_qp sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
xc1_in_a inn_q mid_in sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
xc1_in_b inn_q mid_in sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
xc1_in_c inn_q mid_in sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
xc1_in_d inn_q mid_in sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
xc1_qn_a inp_i mid_qn sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
xc1_qn_b inp_i mid_qn sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
xc1_qn_c inp_i mid_qn sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
xc1_qn_d inp_i mid_qn sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0

* STAGE 2, ZERO AT 2.575 MHZ
* 36 kOhm as six 6 kOhm units
xr2_ip_a mid_ip  r2_ip_1 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_ip_b r2_ip_1 r2_ip_2 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_ip_c r2_ip_2 r2_ip_3 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_ip_d r2_ip_3 r2_ip_4 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_ip_e r2_ip_4 r2_ip_5 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_ip_f r2_ip_5 outp_i  vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_qp_a mid_qp  r2_qp_1 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_qp_b r2_qp_1 r2_qp_2 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_qp_c r2_qp_2 r2_qp_3 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_qp_d r2_qp_3 r2_qp_4 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_qp_e r2_qp_4 r2_qp_5 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_qp_f r2_qp_5 outp_q  vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_in_a mid_in  r2_in_1 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_in_b r2_in_1 r2_in_2 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_in_c r2_in_2 r2_in_3 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_in_d r2_in_3 r2_in_4 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_in_e r2_in_4 r2_in_5 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_in_f r2_in_5 outn_i  vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_qn_a mid_qn  r2_qn_1 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_qn_b r2_qn_1 r2_qn_2 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_qn_c r2_qn_2 r2_qn_3 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_qn_d r2_qn_3 r2_qn_4 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_qn_e r2_qn_4 r2_qn_5 vss sky130_fd_pr__res_high_po_1p41 l=24.47
xr2_qn_f r2_qn_5 outn_q  vss sky130_fd_pr__res_high_po_1p41 l=24.47

* 1.71 pF as two 0.857 pF units, same rotation and orientation as stage 1
* Both unit sizes are centred for the worst rejection over the three corners and the
* passives crossings, which the kit's capacitor edge term moves by up to 0.1 dB.
xc2_ip_a mid_qp outp_i sky130_fd_pr__cap_mim_m3_1 w=20.55 l=20.55  $ zero near 2.6 MHz on 36 kOhm
xc2_ip_b mid_qp outp_i sky130_fd_pr__cap_mim_m3_1 w=20.55 l=20.55
xc2_qp_a mid_in outp_q sky130_fd_pr__cap_mim_m3_1 w=20.55 l=20.55
xc2_qp_b mid_in outp_q sky130_fd_pr__cap_mim_m3_1 w=20.55 l=20.55
xc2_in_a mid_qn outn_i sky130_fd_pr__cap_mim_m3_1 w=20.55 l=20.55
xc2_in_b mid_qn outn_i sky130_fd_pr__cap_mim_m3_1 w=20.55 l=20.55
xc2_qn_a mid_ip outn_q sky130_fd_pr__cap_mim_m3_1 w=20.55 l=20.55
xc2_qn_b mid_ip outn_q sky130_fd_pr__cap_mim_m3_1 w=20.55 l=20.55

.ends polyphase
