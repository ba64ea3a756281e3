.subckt wide_biquad_loop inp inn outp outn nbias vcm_ref en pg1_drive pg1_load pg2_drive pg2_load sum1_drive sum1_load sum2_drive sum2_load vdd vss

* TRANSCONDUCTORS
* The input pair is short and its degeneration resistor is at its least useful length,
* because the 0p69 device's ends alone are about 0.6 kOhm. Its gates load the wide
* summer's outputs with about 70 fF a side.
xgm_in inp inn outp outn pg1_load nbias vdd vss gm_cell scale=8 degeneration=0.04 pair_length=0.2 load_length=0.25  $ gm*Rdeg/2 near 1.5
xgm_fb mid_p mid_n outn outp pg1_load nbias vdd vss gm_cell scale=3.6 degeneration=0.365 load_length=0.25  $ outputs crossed for negative feedback
xgm_2 outp outn mid_p mid_n pg2_load nbias vdd vss gm_cell scale=3 degeneration=0.365 load_length=0.25

* DAMPING
* The cells' output conductance, most of it from the short loads, gives about a fifth
* of the damping, so Q drifts with their gds and not only with the resistor.
xrd_p outp damp vss sky130_fd_pr__res_high_po_1p41 l=8
xrd_n damp outn vss sky130_fd_pr__res_high_po_1p41 l=8

* INTEGRATING CAPACITORS
* Node 1 has no MIM. The pin load, its switch and the cells already give it about 1.4 pF.
xc2_p_a mid_p vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc2_p_b mid_p vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc2_n_a mid_n vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc2_n_b mid_n vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* COMMON-MODE FEEDBACK
* Every load and replica is on a 0.25 um channel at the drawn W/L. That cuts the gate on pg1
* from 0.95 to 0.26 pF and moves the follower's pole far above both loops' crossovers. At
* 0.5 um the pole sat near 180 MHz and left node 1's loops at 41 to 44 degrees.
xcmfb_1 outp outn vcm_ref pg1_drive sum1_drive sum1_load nbias en vdd vss cmfb load=5 compensation=1.5 follower=2 load_length=0.25
xcmfb_2 mid_p mid_n vcm_ref pg2_drive sum2_drive sum2_load nbias en vdd vss cmfb load=2 load_length=0.25

.ends wide_biquad_loop
