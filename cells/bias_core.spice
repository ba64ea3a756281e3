.subckt bias_core enable en enb nbias vcm_ref inject loop_drive loop_load vdd vss

* ENABLE BUFFER
* Logic pfets use L=0.35 because a minimum-length pfet_01v8 leaks about
* 57 nA per um of width at ff_hot, which would dominate the power-down current.
xinv1_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xinv1_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84
xinv2_n en enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xinv2_p en enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=5.16 ps=5.16
xinv3_n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xinv3_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=5.16 ps=5.16

* REFERENCE
xref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16  $ unit
xk1 fold nbias source vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16  $ K = 4
xk2 fold nbias source vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xk3 fold nbias source vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xk4 fold nbias source vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16

* Rb is drawn as four series units in one row between dummies. Every unit
* brings its own end resistance and its voltage coefficient, so a unit is
* 10.45 um rather than a quarter of 45.4 um. The string then stays within
* 0.2% of the single 45.4 um device at tt, ss_cold and ff_hot.
xrb_1 source rb_1 vss sky130_fd_pr__res_high_po_1p41 l=10.45  $ 10.7 kOhm in all, 5 uA at tt
xrb_2 rb_1 rb_2 vss sky130_fd_pr__res_high_po_1p41 l=10.45
xrb_3 rb_2 rb_3 vss sky130_fd_pr__res_high_po_1p41 l=10.45
xrb_4 rb_3 vss vss sky130_fd_pr__res_high_po_1p41 l=10.45

* The K devices see only 56 mV across Rb, so their DIBL moves the current
* with vdd. The cascode holds their drains still.
xcascode loop_drive vcn fold vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16

* PMOS MIRROR
* The mirror gates (loop_load) are a port apart from the diode drain (loop_drive)
* so that a bench can open the constant-gm loop. The parent must join both with inject.
* Both sides are four 10 um fingers, interdigitated with the cascode feed in
* one row as drawn, so that the schematic and the layout use the same model bin.
xmirror_a_1 nbias loop_load vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ 40 um a side, wide for VSG at ss_cold
xmirror_a_2 nbias loop_load vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_a_3 nbias loop_load vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_a_4 nbias loop_load vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_b_1 loop_drive loop_load vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_b_2 loop_drive loop_load vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_b_3 loop_drive loop_load vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_b_4 loop_drive loop_load vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* CASCODE BIAS
xcn_feed_1 vcn loop_load vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ half a mirror side, two fingers at the centre of its row
xcn_feed_2 vcn loop_load vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xcn_diode vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=2 ps=2  $ about 0.9 V

* START-UP
* The pull-up is 6 to 10 times weaker than the sense unit at every corner, which
* leaves kick under 12 mV once the loop runs. A balanced inverter here would
* leave the start-up device partly on at ff_hot.
xstart inject kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=2 ps=2
xsense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xpullup kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=2.26 ps=2.26

* REPLICA
* The lvt device on vcn copies one half of a summer pair device at its 0.9 V
* input and current, so the sink sits at the summer's tail voltage. The sink
* is four copies of the 5 um unit like the summer tails, because a wide single
* finger falls in another model bin and carries 3 to 11 percent more current
* per width.
xrep1 vdd rep1 vss sky130_fd_pr__res_high_po_1p41 l=20.5  $ summer load unit
xrep2 rep1 rep2 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xrep3 rep2 rep3 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xrep4 rep3 vcm_ref vss sky130_fd_pr__res_high_po_1p41 l=20.5
xrep_pair vcm_ref vcn rep_tail vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=37.16 ps=37.16  $ one summer half
xrep_sink_1 rep_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16  $ 4 units, the summer half's current on a quarter of its load
xrep_sink_2 rep_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xrep_sink_3 rep_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xrep_sink_4 rep_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16

* POWER-DOWN
xoff_loop loop_load en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=3.16 ps=3.16
xoff_nbias nbias enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
xoff_vcn vcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xoff_kick kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2

.ends bias_core
