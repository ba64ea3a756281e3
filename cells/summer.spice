.subckt summer ip_i in_i ip_q in_q outp outn nbias vdd vss

* LOADS
* 5 kOhm at tt, shared by both pairs and drawn side by side
xload_p vdd outp vss sky130_fd_pr__res_high_po_1p41 l=20.5  $ half of 10 kOhm at twice the current, same 0.4 V drop
xload_n vdd outn vss sky130_fd_pr__res_high_po_1p41 l=20.5

* PAIR I
* Each positive gate drives the negative output, so both pairs are
* non-inverting and the output is I plus Q. Every device is two halves,
* placed ABBA with its partner's halves between them.
* gm/Id 20 and gm 800 uS at 40 uA (tt)
xpair_i_p_a outn ip_i tail_i vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=37.16 ps=37.16  $ six times wider at twice the current for gm/Id near 20
xpair_i_p_b outn ip_i tail_i vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=37.16 ps=37.16
xpair_i_n_a outp in_i tail_i vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=37.16 ps=37.16
xpair_i_n_b outp in_i tail_i vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=37.16 ps=37.16

* 16 copies of the 5 um mirror unit, 80 uA
* Separate instances, as drawn, because the kit's corner models carry one
* nf=16 device 1 to 2 percent away from sixteen single fingers.
xtail_i_1 tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16  $ 16 units, twice the current for about half the noise power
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

* PAIR Q
xpair_q_p_a outn ip_q tail_q vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=37.16 ps=37.16
xpair_q_p_b outn ip_q tail_q vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=37.16 ps=37.16
xpair_q_n_a outp in_q tail_q vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=37.16 ps=37.16
xpair_q_n_b outp in_q tail_q vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=37.16 ps=37.16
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

.ends summer
