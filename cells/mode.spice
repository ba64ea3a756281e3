.subckt mode en wide en_narrow en_wide narrow_sel wide_sel vdd vss

* Logic pfets use L=0.35 as in the enable buffer of the bias, because minimum-length pfets
* would set the power-down current at ff_hot.

* INPUT INVERTERS
xwide_inv_n wide_b wide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xwide_inv_p wide_b wide vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84
xwide_buf_n wide_buf wide_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xwide_buf_p wide_buf wide_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84

* SWITCH GATE DRIVERS
* Each drives four input switch gates and one output switch gate, near 0.8 pF.
xwide_sel_n wide_sel wide_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xwide_sel_p wide_sel wide_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xnarrow_sel_n narrow_sel wide_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xnarrow_sel_p narrow_sel wide_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16

* CHANNEL ENABLES
* en_narrow = NOR(en_b, wide) and en_wide = NOR(en_b, wide_b)
xen_narrow_na en_narrow en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xen_narrow_nb en_narrow wide_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xen_narrow_pa narrow_stack en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=4.52 ps=4.52
xen_narrow_pb en_narrow wide_buf narrow_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=4.52 ps=4.52
xen_wide_na en_wide en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xen_wide_nb en_wide wide_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xen_wide_pa wide_stack en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=4.52 ps=4.52
xen_wide_pb en_wide wide_b wide_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=4.52 ps=4.52

.ends mode
