.subckt summer ip_i in_i ip_q in_q outp outn nbias vdd vss

* LOADS
* 10 kOhm at tt, shared by both pairs
xload_p vdd outp vss sky130_fd_pr__res_high_po_1p41 l=42.21
xload_n vdd outn vss sky130_fd_pr__res_high_po_1p41 l=42.21

* PAIR I
* Each positive gate drives the negative output, so both pairs are
* non-inverting and the output is I plus Q.
* gm/Id 15 and gm 300 uS at 20 uA (tt)
xpair_i_p outn ip_i tail_i vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=13.16 ps=13.16
xpair_i_n outp in_i tail_i vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=13.16 ps=13.16
* 8 mirror units, 40 uA
xtail_i tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=81.16 ps=81.16

* PAIR Q
xpair_q_p outn ip_q tail_q vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=13.16 ps=13.16
xpair_q_n outp in_q tail_q vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=13.16 ps=13.16
xtail_q tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=81.16 ps=81.16

.ends summer
