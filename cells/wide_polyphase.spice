.subckt wide_polyphase inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q vss

* STAGE 1, ZERO AT 70 MHZ
* 3 kOhm units throughout, so that both stages are drawn from one resistor
xr1_ip inp_i  mid_ip vss sky130_fd_pr__res_high_po_1p41 l=11.93  $ 3 kOhm
xr1_qp inp_q  mid_qp vss sky130_fd_pr__res_high_po_1p41 l=11.93
xr1_in inn_i  mid_in vss sky130_fd_pr__res_high_po_1p41 l=11.93
xr1_qn inn_q  mid_qn vss sky130_fd_pr__res_high_po_1p41 l=11.93

* Each output takes its capacitor from the input that lags it by 90 degrees for the
* wanted signal, top plate c0 on the input in every phase as in the narrow network.
xc1_ip inp_q  mid_ip sky130_fd_pr__cap_mim_m3_1 w=19.47 l=19.47  $ 0.758 pF
xc1_qp inn_i  mid_qp sky130_fd_pr__cap_mim_m3_1 w=19.47 l=19.47
xc1_in inn_q  mid_in sky130_fd_pr__cap_mim_m3_1 w=19.47 l=19.47
xc1_qn inp_i  mid_qn sky130_fd_pr__cap_mim_m3_1 w=19.47 l=19.47

* STAGE 2, ZERO AT 33 MHZ
xr2_ip_a mid_ip r2_ip vss sky130_fd_pr__res_high_po_1p41 l=11.93  $ 6 kOhm as two units
xr2_ip_b r2_ip outp_i vss sky130_fd_pr__res_high_po_1p41 l=11.93
xr2_qp_a mid_qp r2_qp vss sky130_fd_pr__res_high_po_1p41 l=11.93
xr2_qp_b r2_qp outp_q vss sky130_fd_pr__res_high_po_1p41 l=11.93
xr2_in_a mid_in r2_in vss sky130_fd_pr__res_high_po_1p41 l=11.93
xr2_in_b r2_in outn_i vss sky130_fd_pr__res_high_po_1p41 l=11.93
xr2_qn_a mid_qn r2_qn vss sky130_fd_pr__res_high_po_1p41 l=11.93
xr2_qn_b r2_qn outn_q vss sky130_fd_pr__res_high_po_1p41 l=11.93

xc2_ip mid_qp outp_i sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05  $ 0.804 pF
xc2_qp mid_in outp_q sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
xc2_in mid_qn outn_i sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
xc2_qn mid_ip outn_q sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05

.ends wide_polyphase
