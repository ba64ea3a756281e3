.subckt output_switch inp inn outp outn gate vdd width=20 fingers=2

* SIZES
* The narrow channel uses the defaults (about 430 Ohm at ss_cold into 1 pF at 4 MHz). The wide
* channel uses width=100 fingers=10, about 86 Ohm at ss_cold, because the series resistance
* with the pin load adds damping that does not track.

* SWITCHES
* Near vdd - 0.4 V a pfet with its gate on vss has 1.1 to 1.5 V of drive, where an nfet has
* almost none. Inner fingers share their diffusions, so each side carries about half a finger's
* area per finger.
xswitch_p inp gate outp vdd sky130_fd_pr__pfet_01v8 w={width} l=0.15 nf={fingers} ad={0.145*width} as={0.145*width} pd={width+2*fingers*0.29} ps={width+2*fingers*0.29}
xswitch_n inn gate outn vdd sky130_fd_pr__pfet_01v8 w={width} l=0.15 nf={fingers} ad={0.145*width} as={0.145*width} pd={width+2*fingers*0.29} ps={width+2*fingers*0.29}

.ends output_switch
