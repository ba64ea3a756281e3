.subckt biquad_loop inp inn outp outn nbias vcm_ref en pg1_drive pg1_load pg2_drive pg2_load sum1_drive sum1_load sum2_drive sum2_load vdd vss

* TRANSCONDUCTORS
* The input cell runs less degeneration than the loop cells. Its tails then carry less
* current for the same Gm, and their noise, which reaches the output in full, falls with it.
xgm_in inp inn outp outn pg1_load nbias vdd vss gm_cell scale=4.2 degeneration=0.68  $ 8.2 dB peak gain, gm*Rdeg/2 of 4.5
xgm_fb mid_p mid_n outn outp pg1_load nbias vdd vss gm_cell scale=1.4  $ outputs crossed for negative feedback
xgm_2 outp outn mid_p mid_n pg2_load nbias vdd vss gm_cell scale=1.4  $ loop at 1.4 times its current, with capacitors and damping alike

* DAMPING
xrd_p outp damp vss sky130_fd_pr__res_high_po_0p69 l=24.55  $ 24 kOhm differential, with the input cell's output conductance for Q = 0.7
xrd_n damp outn vss sky130_fd_pr__res_high_po_0p69 l=24.55

* INTEGRATING CAPACITORS
* Units stay under the 30 um side of the kit's generator. Each node's MIMs give up the
* wiring that the drawn block adds to it (about 0.19 pF on node 1 and 0.21 pF on node 2 a
* side), so the extracted centre stays at 4 MHz. Node 1 also gives up about 0.11 pF a side
* for the junctions of both channels' output switches, which it sees through its own switch.
xc1_p_a outp vss sky130_fd_pr__cap_mim_m3_1 w=21.21 l=21.21  $ 1.80 pF a side, the 1 pF pin load behind the switch
xc1_p_b outp vss sky130_fd_pr__cap_mim_m3_1 w=21.21 l=21.21
xc1_n_a outn vss sky130_fd_pr__cap_mim_m3_1 w=21.21 l=21.21
xc1_n_b outn vss sky130_fd_pr__cap_mim_m3_1 w=21.21 l=21.21
xc2_p_a mid_p vss sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6  $ 3.05 pF a side
xc2_p_b mid_p vss sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6
xc2_n_a mid_n vss sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6
xc2_n_b mid_n vss sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6

* COMMON-MODE FEEDBACK
xcmfb_1 outp outn vcm_ref pg1_drive sum1_drive sum1_load nbias en vdd vss cmfb load=5  $ node 1 carries four times the load current of node 2
xcmfb_2 mid_p mid_n vcm_ref pg2_drive sum2_drive sum2_load nbias en vdd vss cmfb

.ends biquad_loop
