.subckt wide_summer ip_i in_i ip_q in_q outp outn nbias vdd vss

* LOADS
* Five strings of two of the narrow summer's 5 kOhm units a side, so the replica's unit sets
* this drop too. 2 kOhm at 200 uA keeps the 0.4 V drop.
xload_p_a1 vdd load_p_a vss sky130_fd_pr__res_high_po_1p41 l=20.5  $ 10 kOhm a string, 2 kOhm a side
xload_p_a2 load_p_a outp vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_p_b1 vdd load_p_b vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_p_b2 load_p_b outp vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_p_c1 vdd load_p_c vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_p_c2 load_p_c outp vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_p_d1 vdd load_p_d vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_p_d2 load_p_d outp vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_p_e1 vdd load_p_e vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_p_e2 load_p_e outp vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_n_a1 vdd load_n_a vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_n_a2 load_n_a outn vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_n_b1 vdd load_n_b vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_n_b2 load_n_b outn vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_n_c1 vdd load_n_c vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_n_c2 load_n_c outn vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_n_d1 vdd load_n_d vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_n_d2 load_n_d outn vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_n_e1 vdd load_n_e vss sky130_fd_pr__res_high_po_1p41 l=20.5
xload_n_e2 load_n_e outn vss sky130_fd_pr__res_high_po_1p41 l=20.5

* PAIR I
* Short channels give more gain and less noise here than L = 0.5, whose gm/Id is lower at this
* current density, and keep the gate load on the polyphase small. Halves are placed ABBA.
xpair_i_p_a outn ip_i tail_i vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ gm/Id near 19 at 100 uA (tt)
xpair_i_p_b outn ip_i tail_i vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpair_i_n_a outp in_i tail_i vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpair_i_n_b outp in_i tail_i vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58

* 40 copies of the 5 um mirror unit, 200 uA
xtail_i_1 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_2 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_3 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_4 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_5 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_6 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_7 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_8 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_9 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_10 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_11 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_12 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_13 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_14 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_15 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_16 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_17 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_18 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_19 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_20 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_21 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_22 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_23 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_24 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_25 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_26 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_27 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_28 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_29 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_30 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_31 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_32 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_33 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_34 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_35 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_36 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_37 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_38 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_39 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_40 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16

* PAIR Q
xpair_q_p_a outn ip_q tail_q vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpair_q_p_b outn ip_q tail_q vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpair_q_n_a outp in_q tail_q vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpair_q_n_b outp in_q tail_q vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58

xtail_q_1 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_2 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_3 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_4 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_5 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_6 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_7 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_8 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_9 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_10 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_11 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_12 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_13 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_14 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_15 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_16 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_17 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_18 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_19 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_20 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_21 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_22 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_23 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_24 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_25 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_26 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_27 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_28 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_29 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_30 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_31 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_32 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_33 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_34 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_35 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_36 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_37 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_38 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_39 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_40 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16

.ends wide_summer
