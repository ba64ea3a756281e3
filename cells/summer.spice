.subckt summer ip_i in_i ip_q in_q outp outn nbias vdd vss

* LOADS
* 10 kOhm at tt, shared by both pairs and drawn side by side
xload_p vdd outp vss sky130_fd_pr__res_high_po_1p41 l=42.21
xload_n vdd outn vss sky130_fd_pr__res_high_po_1p41 l=42.21

* PAIR I
* Each positive gate drives the negative output, so both pairs are
* non-inverting and the output is I plus Q. Every device is two halves,
* placed ABBA with its partner's halves between them.
* gm/Id 15 and gm 300 uS at 20 uA (tt)
xpair_i_p_a outn ip_i tail_i vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=7.16 ps=7.16
xpair_i_p_b outn ip_i tail_i vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=7.16 ps=7.16
xpair_i_n_a outp in_i tail_i vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=7.16 ps=7.16
xpair_i_n_b outp in_i tail_i vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=7.16 ps=7.16

* 8 copies of the 5 um mirror unit, 40 uA
* Separate instances, as drawn, because the kit's corner models carry one
* nf=8 device 1 to 2 percent away from eight single fingers.
xtail_i_1 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_2 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_3 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_4 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_5 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_6 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_7 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_i_8 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16

* PAIR Q
xpair_q_p_a outn ip_q tail_q vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=7.16 ps=7.16
xpair_q_p_b outn ip_q tail_q vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=7.16 ps=7.16
xpair_q_n_a outp in_q tail_q vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=7.16 ps=7.16
xpair_q_n_b outp in_q tail_q vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=7.16 ps=7.16
xtail_q_1 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_2 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_3 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_4 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_5 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_6 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_7 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtail_q_8 tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16

.ends summer
