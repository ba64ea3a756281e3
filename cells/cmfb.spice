.subckt cmfb outp outn vcm_ref pgate sum_drive sum_load nbias en vdd vss load=1 compensation=1 follower=1 load_length=0.5

* SENSE PAIR P
xsense_p vdd outp src_pa vss sky130_fd_pr__nfet_01v8_lvt w={2*load} l=0.5 ad={0.58*load} as={0.58*load} pd={2*(2*load+0.58)} ps={2*(2*load+0.58)}
xref_p sum_drive vcm_ref src_pb vss sky130_fd_pr__nfet_01v8_lvt w={2*load} l=0.5 ad={0.58*load} as={0.58*load} pd={2*(2*load+0.58)} ps={2*(2*load+0.58)}
xrdeg_pa src_pa tail_p vss sky130_fd_pr__res_high_po_0p69 l={60/load}  $ sets the loop crossover
xrdeg_pb src_pb tail_p vss sky130_fd_pr__res_high_po_0p69 l={60/load}
xtail_p tail_p nbias vss vss sky130_fd_pr__nfet_01v8 w={5*load} l=1 nf={floor(load+0.5)} ad={1.45*load} as={1.45*load} pd={2*(5*load+0.58)} ps={2*(5*load+0.58)}  $ 1 unit

* SENSE PAIR N
xsense_n vdd outn src_na vss sky130_fd_pr__nfet_01v8_lvt w={2*load} l=0.5 ad={0.58*load} as={0.58*load} pd={2*(2*load+0.58)} ps={2*(2*load+0.58)}
xref_n sum_drive vcm_ref src_nb vss sky130_fd_pr__nfet_01v8_lvt w={2*load} l=0.5 ad={0.58*load} as={0.58*load} pd={2*(2*load+0.58)} ps={2*(2*load+0.58)}
xrdeg_na src_na tail_n vss sky130_fd_pr__res_high_po_0p69 l={60/load}
xrdeg_nb src_nb tail_n vss sky130_fd_pr__res_high_po_0p69 l={60/load}
xtail_n tail_n nbias vss vss sky130_fd_pr__nfet_01v8 w={5*load} l=1 nf={floor(load+0.5)} ad={1.45*load} as={1.45*load} pd={2*(5*load+0.58)} ps={2*(5*load+0.58)}

* REPLICA LOAD
* The pfet VSG of 1.0 to 1.2 V leaves pgate too low for the drains of the
* sense pairs, so the replica is diode-connected through a follower. It
* carries both reference halves, one unit per load. Its length and width
* follow load_length exactly as the gm_cell loads do.
xreplica sum_drive pgate vdd vdd sky130_fd_pr__pfet_01v8 w={6.4*load*load_length} l={load_length} nf={floor(load+0.5)} ad={1.856*load*load_length} as={1.856*load*load_length} pd={2*(6.4*load*load_length+0.58)} ps={2*(6.4*load*load_length+0.58)}  $ one load finger per unit

* COMPENSATION
* The MIM sets the dominant pole of the replica-follower loop, and the resistor in series
* puts a zero near 110 MHz, about twice the crossover. Without the zero, the lag of the
* output node's common-mode path and of the follower left node 1 at 42 to 43 degrees.
xcomp_a comp vdd sky130_fd_pr__cap_mim_m3_1 w={8*compensation} l={4*load}  $ two units, because the kit draws no side over 30 um
xcomp_b comp vdd sky130_fd_pr__cap_mim_m3_1 w={8*compensation} l={4*load}
xrcomp sum_drive comp vss sky130_fd_pr__res_high_po_0p69 l={20/load/compensation}  $ 3.7 kOhm at load 3

* LEVEL SHIFT
* The follower gate is a port of its own (sum_load) so that a bench can open
* the replica-follower loop. The parent must join it to sum_drive. The reference
* drains must stay on sum_drive, because a break that leaves the common-mode loop
* closed around an open replica is unstable on its own and reads a false margin.
xshift vdd sum_load pgate vss sky130_fd_pr__nfet_01v8_lvt w={4*load*follower} l=0.5 ad={1.16*load*follower} as={1.16*load*follower} pd={2*(4*load*follower+0.58)} ps={2*(4*load*follower+0.58)}
xsink pgate nbias vss vss sky130_fd_pr__nfet_01v8 w={5*load*follower} l=1 nf={floor(load*follower+0.5)} ad={1.45*load*follower} as={1.45*load*follower} pd={2*(5*load*follower+0.58)} ps={2*(5*load*follower+0.58)}  $ 1 unit

* POWER-DOWN
* sum is held at vdd while off, so the follower keeps pgate high when nbias
* returns. Left floating, sum sat near 0.2 V, the sink alone pulled pgate
* to 0.3 V and the loads threw the output common mode 20 to 23% past its step.
xoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xpreset sum_drive en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

.ends cmfb
