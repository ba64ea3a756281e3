.subckt input_switch pin_ip pin_in pin_qp pin_qn net_ip net_in net_qp net_qn gate vdd vss width=64
.param fingers={2*floor(width/18+0.5)}
.param finger={width/fingers}
.param well_x={0.72*fingers+3.6}
.param well_y={finger+3}

* SWITCHES
* Each device sits in its own isolated p-well with the body on its pin, so the body effect
* at the 0.9 V common mode is gone (379 against 2.9 kOhm for 40 um at ss_cold). The pin is
* the source side and takes the outer strips of the even finger count.
* The wide channel uses 64 um (147 Ohm at ss, 85 C, 1.62 V) and the narrow one 40 um (234 Ohm),
* because the narrow network has four times the impedance, and its smaller off load on the
* pins is worth more to the wide channel's noise than a lower on resistance is to its own.
xswitch_ip net_ip gate pin_ip pin_ip sky130_fd_pr__nfet_01v8_lvt w={width} l=0.15 nf={fingers} ad={0.145*width} as={0.145*width+0.29*finger} pd={width+0.58*fingers} ps={width+0.58*fingers+2*finger}
xswitch_in net_in gate pin_in pin_in sky130_fd_pr__nfet_01v8_lvt w={width} l=0.15 nf={fingers} ad={0.145*width} as={0.145*width+0.29*finger} pd={width+0.58*fingers} ps={width+0.58*fingers+2*finger}
xswitch_qp net_qp gate pin_qp pin_qp sky130_fd_pr__nfet_01v8_lvt w={width} l=0.15 nf={fingers} ad={0.145*width} as={0.145*width+0.29*finger} pd={width+0.58*fingers} ps={width+0.58*fingers+2*finger}
xswitch_qn net_qn gate pin_qn pin_qn sky130_fd_pr__nfet_01v8_lvt w={width} l=0.15 nf={fingers} ad={0.145*width} as={0.145*width+0.29*finger} pd={width+0.58*fingers} ps={width+0.58*fingers+2*finger}

* ISOLATION JUNCTIONS
* Each p-well to deep n-well junction is an estimated capacitance to vdd, where the deep n-well
* sits by its n-well ring. The kit's junction diodes (diode_pw2nd_05v5 and the pw2dn parasitic)
* read 5.4 uA of reverse current at 0.72 V in ngspice here, which lifts the pins by 100 mV
* through the mixer's 4 kOhm. The estimate is the pw2dn junction at 0.72 V reverse (0.30 fF/um2,
* 0.31 fF/um) on a p-well of the fingers with 1.5 um of tap and spacing on every side.
cwell_ip pin_ip vdd {(0.30*well_x*well_y+0.31*2*(well_x+well_y))*1e-15}  $ 44 fF at 64 um
cwell_in pin_in vdd {(0.30*well_x*well_y+0.31*2*(well_x+well_y))*1e-15}
cwell_qp pin_qp vdd {(0.30*well_x*well_y+0.31*2*(well_x+well_y))*1e-15}
cwell_qn pin_qn vdd {(0.30*well_x*well_y+0.31*2*(well_x+well_y))*1e-15}

.ends input_switch
