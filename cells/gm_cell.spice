.subckt gm_cell inp inn outp outn pgate nbias vdd vss scale=1 degeneration=1 pair_scale=1 pair_length=0.5 load_length=0.5

* PAIR
* Each gate drives the opposite output, so the cell is non-inverting. Each side is drawn as two
* separate halves about the degeneration resistor, and nf=2 gives the model their finger width.
xpair_p outn inp src_p vss sky130_fd_pr__nfet_01v8_lvt w={10*scale*pair_scale} l={pair_length} nf=2 ad={2.9*scale*pair_scale} as={2.9*scale*pair_scale} pd={2*(10*scale*pair_scale+1.16)} ps={2*(10*scale*pair_scale+1.16)}  $ gm 420 uS at 25 uA
xpair_n outp inn src_n vss sky130_fd_pr__nfet_01v8_lvt w={10*scale*pair_scale} l={pair_length} nf=2 ad={2.9*scale*pair_scale} as={2.9*scale*pair_scale} pd={2*(10*scale*pair_scale+1.16)} ps={2*(10*scale*pair_scale+1.16)}

* DEGENERATION
xrdeg src_p src_n vss sky130_fd_pr__res_high_po_0p69 l={58.2*degeneration/scale}  $ 28 kOhm, gm*Rdeg/2 of 5.9

* SPLIT TAILS
* One finger per unit keeps the 5 um finger of the bias reference.
xtail_p src_p nbias vss vss sky130_fd_pr__nfet_01v8 w={25*scale} l=1 nf={floor(5*scale+0.5)} ad={7.25*scale} as={7.25*scale} pd={2*(25*scale+0.58)} ps={2*(25*scale+0.58)}  $ 5 units
xtail_n src_n nbias vss vss sky130_fd_pr__nfet_01v8 w={25*scale} l=1 nf={floor(5*scale+0.5)} ad={7.25*scale} as={7.25*scale} pd={2*(25*scale+0.58)} ps={2*(25*scale+0.58)}

* LOADS
* Fingers keep the width of the cmfb replica's (3.2 um at the drawn length),
* because the pfet current per micron shifts by 20% between 3 um and 16 um
* fingers. The width follows load_length to keep the drawn W/L.
xload_p outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w={32*scale*load_length} l={load_length} nf={floor(5*scale+0.5)} ad={9.28*scale*load_length} as={9.28*scale*load_length} pd={2*(32*scale*load_length+0.58)} ps={2*(32*scale*load_length+0.58)}  $ VDSAT 0.14 V at ss_cold
xload_n outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w={32*scale*load_length} l={load_length} nf={floor(5*scale+0.5)} ad={9.28*scale*load_length} as={9.28*scale*load_length} pd={2*(32*scale*load_length+0.58)} ps={2*(32*scale*load_length+0.58)}

.ends gm_cell
